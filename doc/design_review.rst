Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The first landing (schematic, every block built) was reviewed the same way, with the netlists read against the kit's extraction rules and the corners rerun at a few crossings, and so was the plan change that adds power-down, image-side select and the whole drawn block. The faults that they could show, and what was done about each, are below (DR9 onward from the first landing, DR14 onward from the plan change, DR22 onward from the plan's sections on control pins and the wide mode). DR25, DR26 and DR28 belong to the wide mode, which is not built yet, and stand in signoff/pending. No limit of the specification was eased.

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
     - Ca = Cb + Cn across Ra and Rin, Cb across Rb and Rf, 1 um rppd. In circuit Cn is about 47 fF, because the op-amp's gate capacitance follows V+. It was sized on the extracted core.
     - The trim bench's gain_error_pct and flatness_db at every corner. The planted fault ca_without_cn is a listed miss on irr_trimmed (the slip leaves 44.3 dB), and ca_without_cn_flatness fails ratio_flatness.
   * - DR2
     - The networks' own capacitance puts a feedback pole near the loop crossover, about 35 degrees of phase margin in place.
     - high
     - Cb of 0.75 pF across each 100 kohm feedback resistor and a 0.29 pF lead capacitor on the summer.
     - The stability bench (Tian's method in place, real loads, kit rppd) at every corner and at -40, 27 and 85 C.
   * - DR3
     - Code 16 was not the typical code, and the bank ran out at ff.
     - medium
     - The C1 bank is sized for 0.79 to 1.27 of the typical C1 in 1.55 % steps. The typical code is 13 and untrimmed figures are quoted there. The fixed part was sized again on the extracted core.
     - The trim bench prints the code and the codes left to each end. In `signoff run` (extracted core) tt picks 13, ss picks 2 and ff picks 27, so two codes are left below ss and four above ff.
   * - DR4
     - The tail headroom budget took 0.35 V common mode, but the all-pass op-amp's inputs reach 0.41 V.
     - medium
     - tail_margin_mv is taken at 0.41 V, with 70 mV of design margin at ss.
     - tail_saturation at every corner (93 mV at ss in `signoff run`, op-amp schematic).
   * - DR5
     - A model built from R1 and the bank alone misses the fixed node capacitance and is 2.5 to 5 degrees off.
     - high for the model row
     - C1 for each code is fitted from an AC run of the all-pass section in place, together with R1's own capacitance and the op-amp's input capacitance, and the model carries the node capacitances of the compensated networks (doc/notes/model-opamp-input-capacitance.md, doc/notes/model-bank-coupling.md).
     - model_agreement at every corner, over all 32 codes (model bench in `signoff run`, extracted core): at most 0.023 degree.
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
   * - DR9
     - At fast MOS with wcs MIM and rppd, 1.08 V and 85 C, the trim picks code 3 and 28 off bank switches leak. The gain error moved from +0.25 % at 27 C to -0.77 % at 85 C, so mismatch could take it past 1 %.
     - high
     - Each unit switch is a series pair of sg13_lv_nmos with an sg13_lv_pmos that holds the middle node at vdd while off, which cuts the bottom-plate device off. Leakage loss at code 0, ff and 85 C fell from 16.8 to 0.05 mrad, with the on-resistance cost at ss, -40 C, 1.08 V unchanged (0.26 mrad at code 31). Each unit has its own switch under its plate, so the drawn bottom nodes carry 1.9 fF.
     - The bank deck (benches/cap_bank.sp, figures in doc/notes/bank-switch-leakage.md) in `make corners` and `make crossings`, and the trim bench at the crossing ff_wcs in `make crossings` (doc/results/crossings.md). No row uses the bank deck, so `signoff run` does not run it.
   * - DR10
     - In a Python without numpy, `make typ` stopped with ModuleNotFoundError.
     - medium
     - Every make target that runs Python installs requirements.txt (the versions that .ci/run pins) when numpy or pytest is missing.
     - make typ and make pytest from fresh virtual environments (doc/notes/python-packages.md).
   * - DR11
     - Every MIM at ap_inn had its Metal5 bottom plate there, about 29 fF against a Cn of 39 fF, worth 0.15 to 0.36 % of gain.
     - medium
     - Top plates face ap_inn and buf_inn in both networks and on the summing node, and the bottom-plate capacitance is marked on the driven nodes. Cn is sized again from the core's extraction.
     - The trim bench's gain_error_pct and flatness_db at every corner.
   * - DR12
     - The gain figure was taken at ap_out and buf_out, so the summer's input weights were never seen. A 1.2 % error there read 0.02 %.
     - medium
     - gain_error_pct is taken from out over V_I against out over V_Q. It showed that the old figure also left out the vcm ripple that the output load returns, 0.18 % at tt.
     - The measurement test with unequal summer weights (tests/test_benches.py), and gain_mismatch over 30 samples in `signoff run`.
   * - DR13
     - LVS refuses the ideal wire-load capacitors that the op-amp, the bank and the core carried.
     - medium
     - The op-amp and the bank carry no loads, and every block's came out when it was drawn. The top level's wires are estimated in design/top_wires.sp, which LVS never reads.
     - LVS of the core in `signoff run signoff/core.toml` and of the whole block in `signoff run signoff/macro.toml`.
   * - DR14
     - Every bench fed ibias from an ideal 5 uA source on the IP's vdd. With en low and the tree's input switch open, the pin rose to 5.5 V (junction breakdown) or 1.57 V, and the off current read about 5 uA.
     - high
     - Every bench of the IP models the receiver's bias generator as a kit PMOS mirror output (4/4 um pair) on its own supply source at the bench's vdd, so an opened pin stops at that rail. Its 5 uA reference enters through a 4/12 um NMOS mirror, so that source stepping can pass (doc/notes/bias-generator-source-stepping.md), and the pin takes 4.87 to 5.13 uA over the corners. The off current is the IP's vdd source alone, and the channel bench adds the current into ibias to its supply current, so the bias reference still counts there.
     - The off bench at every corner (idd_off, idd_off_typical), which fails when v(ibias) leaves 0 to vdd + 0.1 V.
   * - DR15
     - The side-high image rejection taken from side-low AC runs is the reciprocal, -51.7 dB at tt.
     - medium
     - The trim bench makes a second run at the picked code with side at vdd, and only those runs go through the side-high formula |H_I - j H_Q|^2 / |H_I + j H_Q|^2.
     - The phasor tests ((j, 1) at most -40 dB, (1, j) at least 40 dB, the reciprocal on one pair) and irr_side_high at every corner.
   * - DR16
     - On the whole drawn block a long top-level wire on ap_inn could take the gain match past 1 % while macro_irr_trimmed still reads about 48 dB.
     - medium
     - signoff/macro.toml holds, as the project's own rows on the whole extracted block, the trim bench's phase, flatness and gain error within 0.6 % at each corner. ap_inn is one straight riser of about 15 um from the core into the networks, 0.9 fF of top-level wire in the whole extraction. The gain error there is -0.02 % at tt, +0.44 % at ss and -0.42 % at ff, so Cn was left at its size.
     - `signoff run signoff/macro.toml` (macro_gain_error at tt, ss and ff), and the planted layout fault ap_inn_long_route (ap_inn out along the channel on Metal2 and back, about 300 um), which that row catches.
   * - DR17
     - A Tian probe at the summer cell's out port would sit outside its loop once the summer is drawn.
     - medium
     - The summer cell brings its amplifier output out as its own port (amp), joined to out by one Metal3 wire in the top cell. The stability bench places the summer block itself and opens its loop between amp and out, so the copy of the summer's devices in the bench is gone.
     - The stability bench on the extracted summer at every corner and at -40, 27 and 85 C (pm_summer in `signoff run signoff/rakwa.toml`).
   * - DR18
     - design/rakwa.sp carries ideal wire loads, which LVS of a drawn top cell refuses.
     - low
     - design/rakwa.sp holds instances only. The top's estimated wire loads are in design/top_wires.sp, sized from the whole extraction less the leaves' own, and only the benches of signoff/rakwa.toml attach it to the top's nets by their full names.
     - LVS of the whole block in `signoff run signoff/macro.toml`, and the tests that the loads sit on nets of the top and that every deck attaches them.
   * - DR19
     - At ss, -40 C and 1.08 V a 10 um side switch has about 1 kohm at 0.43 V.
     - low
     - Each of the four side switches is 100 um (ten fingers of 10/0.13 um).
     - side_switch_ohm at every corner, from the route deck at 0.27 and 0.43 V (benches/side_switch.sp), and side_switch_off on the off routes.
   * - DR20
     - With another mismatch seed one trim run of 30 stopped on a 1.001e-6 move of the temperature sense current, because the check allowed 1e-9 against a reltol of 1e-4.
     - medium
     - The check allows half a degree (8.5e-5), set by the 1.7e-4 that 1 C moves the sense current.
     - Tests on both sides of the tolerance (tests/test_benches.py), and make mismatch at the default draw and at SEED=11, recorded in doc/results.
   * - DR21
     - Into 5 pF the summer's phase margin is 50.7 degrees at ff and 85 C.
     - low
     - The datasheet states the largest load capacitance that keeps 60 degrees at every corner and temperature.
     - make load-sweep, recorded in doc/results/load-sweep.csv.
   * - DR22
     - With every trim pin at vdd/2 the bank's switch stacks, driven straight from the pins, conduct from vdd to vss: 314 uA at tt and 630 uA at ff with en high, and 127 uA at tt and 435 uA at ff with en low. No CMOS pin has a defined state when open.
     - high
     - A control leaf (design/control.sp) takes every CMOS pin. en has a pull-down of about 1 Mohm of rhigh, so an open en powers the IP down. Every other pin enters a NAND with enable whose NMOS stack holds enable's device in series, with an inverter behind it, so the blocks see rail levels and no pin level draws current in power-down. The inverters of the bias tree and the side select moved into the leaf.
     - The pins bench (benches/pins.sp) at every corner on the extracted leaves, with rows pins_midrail_off, pins_midrail_on and en_open, and the planted fault trim_gate_without_en, which pins_midrail_off catches.
   * - DR23
     - With en low the output still carries a few millivolts of the 1 MHz tones through the passive networks, and the datasheet does not say so.
     - low
     - The wake bench's post script measures the 1 MHz amplitude at out over the off window, from 5 us after en falls until it rises, and the datasheet states it at each corner.
     - off_feedthrough_mv of the wake bench at every corner in `signoff run signoff/rakwa.toml`, in the datasheet's power-down table.
   * - DR24
     - The datasheet's transistor curve of image rejection against frequency has points every 125 kHz joined by straight lines, which draws a triangle at 1 MHz and hides the 26 dB at 0.9 and 1.1 MHz.
     - low
     - The trim bench's second run adds AC runs of both paths at the picked code and 27 C from 0.75 to 1.35 MHz in 25 kHz steps, and the curve takes those points with the search's points outside that band.
     - The datasheet's curve from the sign-off run's trim bench at tt, and the datasheet test with a band run of 25 points.
   * - DR27
     - With control gates at the landed inverters' 0.5/1 um and the banks' off stacks, the off current at ff and 85 C comes within a few nanoamps of 200 nA.
     - medium
     - Every control gate is 0.3/0.5 um and the en pull-down holds no gate tied to vdd. The off budget per gate is kept from a kit run in doc/notes/control-off-budget.md (2.9 nA a pin gate, 5.1 nA with its pin at vdd/2, 6.7 nA for the en buffer, at ff and 85 C).
     - idd_off and pins_midrail_off at every corner in `signoff run signoff/rakwa.toml`.
