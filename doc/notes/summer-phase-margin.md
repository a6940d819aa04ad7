# Summer phase margin with a small lead capacitor

The first summer had a 75 fF lead capacitor across its feedback resistor. The stability bench (schematic, tt) gave 51 degrees of phase margin over -40 to 85 C.

- Cause: the summing node carries three rppd ends and the op-amp's full input capacitance (the summer's inputs do not move, so nothing is bootstrapped). By hand that is about 0.5 pF on 33 kohm, a pole near the 8 MHz loop crossover.
- Fix: the lead capacitor is 14 um square (0.29 pF), about half the node's estimated capacitance. The stability bench in `signoff run` then gives 65.7 degrees at worst (ff at 85 C). The lead's pole, near 5.5 MHz, is common to both paths and does not touch the image rejection.
