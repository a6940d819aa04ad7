Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The faults that they could show, and what was done about each, are below. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ap_inn is not a virtual ground. It follows V+, so its capacitance Cn draws signal current and leaves the all-pass path about 6 % low, for about 30 dB of image rejection and 0.7 to 0.9 dB of ratio slope.
     - high
     - Ca = Cb + Cn across Ra and Rin, Cb across Rb and Rf, 1 um rppd. In circuit Cn is about 40 fF, because the op-amp's gate capacitance follows V+.
     - The trim bench's gain_error_pct and flatness_db at every corner. The planted fault ca_without_cn is a listed miss on irr_trimmed (the slip leaves 44.7 dB), and ca_without_cn_flatness fails ratio_flatness.
   * - DR2
     - The networks' own capacitance puts a feedback pole near the loop crossover, about 35 degrees of phase margin in place.
     - high
     - Cb of 0.75 pF across each 100 kohm feedback resistor and a 0.29 pF lead capacitor on the summer.
     - The stability bench (Tian's method in place, real loads, kit rppd) at every corner and at -40, 27 and 85 C.
   * - DR3
     - Code 16 was not the typical code, and the bank ran out at ff.
     - medium
     - The C1 bank is sized for 0.79 to 1.27 of the typical C1 in 1.55 % steps. The typical code is 13 and untrimmed figures are quoted there.
     - The trim bench prints the code and the codes left to each end. In `signoff run` (schematic) tt picks 13, ss picks 3 and ff picks 28, three codes inside each end.
   * - DR4
     - The tail headroom budget took 0.35 V common mode, but the all-pass op-amp's inputs reach 0.41 V.
     - medium
     - tail_margin_mv is taken at 0.41 V, with 70 mV of design margin at ss.
     - tail_saturation at every corner (93 mV at ss in `signoff run`, schematic).
   * - DR5
     - A model built from R1 and the bank alone misses the fixed node capacitance and is 2.5 to 5 degrees off.
     - high for the model row
     - R1 C1 for each code is to be fitted from an AC run of the all-pass section in place.
     - model_agreement, pending until the model is built.
   * - DR6
     - The largest input was never applied.
     - medium
     - The image has the wanted tone's phase, so each channel run puts 80 mV peak on one input.
     - The channel bench at every corner, and its tone tests in tests/test_benches.py.
   * - DR7
     - Taking V_I at different points in the search and in the figure leaves the source's 0.64 degree as error.
     - low
     - V_I and V_Q are the source voltages behind the 1 kohm resistors everywhere.
     - The measurement tests with a known phasor pair and a source resistor (tests/test_phasor.py).
   * - DR8
     - The worst drift end was misnamed.
     - low
     - 85 C is the worst end (R1C1 +1.12 %).
     - irr_temperature at -40 and 85 C.
