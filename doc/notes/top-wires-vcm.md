# vcm's top wire dropped from the estimated wires

When design/top_wires.sp was sized again for the control leaf's nets, the line for vcm (21 fF, the whole extraction less the leaves') was left out, while vcm stayed in the subcircuit's ports. The review of the change found it, after the sign-off run, `make corners`, `make crossings` and `make datasheet` had been made without it.

- Cause: the file was written out again by hand with the new nets, and the test that checks the top wires compares only the ports with the top's nets, not that each port carries a capacitor.
- Fix: the line is back, and a test now holds every port of top_wires other than vss to one capacitor.
- vcm is driven from its source through 100 ohm in every bench, so 21 fF there sits at a pole near 76 GHz. The clean-clone CI run on 9d1e128, with the line back, printed the same row figures as the sign-off run without it, at the digits the README gives; the records named above were not made again.
