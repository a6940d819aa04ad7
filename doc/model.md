# Verilog-A model

`model/rakwa.va` is a behavioural model of the whole IP, with the pins of `design/rakwa.sp` in the same order. It is continuous-time only, written with branch contributions and `ddt()`, and compiled by OpenVAF into `build/model/rakwa.osdi` (`make model-osdi`, never committed). The model bench in `signoff/rakwa.toml` fits it at each corner and compares it with the transistors. `make model` runs that bench at every corner and then the long records of `doc/results/model.md`, which are model results.

## Pins

| Pin | In the model |
|---|---|
| in_i, in_q | pin capacitance, then the side-select routes to ap_in and buf_in |
| vcm | reference of the buffer and summer op-amps and rest level of every output |
| ibias | resistor rbias to vss, scaled by the enable level |
| trim0 to trim4 | C1 code, no current |
| en | enable level, no current |
| side | route level, no current |
| out | summer output |
| vdd | supply current idd_ratio times the ibias current, and the reference of every pin level |
| vss | ground of every branch |

Every CMOS pin is read through a logistic step of 20 mV width (pin_width) at half the supply, so the operating point and AC stay continuous.

## What the model holds

- The side select: four conductances of 1/ron between the pins and ap_in and buf_in. With side low, in_i feeds ap_in and in_q feeds buf_in. With side high the two cross routes take over. A route's conductance is its level times 1/ron, and the level of the straight routes is one less that of the cross routes.
- The all-pass, from ap_in: R1, C1(code) to ground at ap_inp, Ra with Ca and Rb with Cb around the op-amp, and the capacitance cn_ap from ap_inn to ground.
- The buffer, from buf_in: Rin with Ci and Rf with Cf, and cn_buf at buf_inn. The summer: Rp, Rq and Rs, the lead capacitor Cl and cn_sum at sum_inn.
- Every resistor carries its own capacitance to vss as a T of two halves, with 2/3 of it in the middle and 1/6 at each end, which is a uniform RC line to first order. cres is that capacitance for every 10 kohm.
- Three two-pole op-amps with one A0, each with its own GBW (A0 times the first pole), second pole and the capacitance cin between its inputs. The output rests at vcm and is driven through 1 ohm times the enable level.
- The node loads c_in_i and c_in_q at the pins and c_ap_in and c_buf_in at the internal inputs, so that the bench's 1 kohm sources load both paths as they load the transistors. The path gain mismatch comes from the fitted resistors and capacitors of the two paths.
- The bias pin as a resistor, and a supply current that is a fixed multiple of the bias pin current.

With en low the enable level is at most 2e-12 (at 1.08 V). Every op-amp output is then high impedance and rests where the networks hold it, and neither the ibias pin nor vdd draws current. Note that the bias source must then stop at its own rail, as the benches' PMOS mirror does, because the pin is open.

C1 is read from the trim pins:

C1 = c1_fixed + sum over k of c1_bit_k b_k + sum over pairs i < j of c1_cross_ij (b_i + b_j - 2 b_i b_j)

The pair terms count while exactly one bit of the pair is on, because an off unit's floating bottom node couples to an on neighbour's grounded one (`doc/notes/model-bank-coupling.md`).

## Fit

The model bench runs these blocks at the run corner and temperature, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with en high and side low, the pins fed as every bench feeds them:

| Run | Gives |
|---|---|
| Op-amp open loop, DC servo, 50 kohm and 0.77 pF load | A0 |
| Feedback networks and summer at DC, 0.1 V across each resistor | Ra, Rb, Rin, Rf, Rp, Rq, Rs; R1 as 8/10 of Ra |
| All-pass in place, every code, 0.5 to 2 MHz | C1 for each code, cin and cres (current law at ap_inp, driven from ap_in); then the bank weights and couplings by least squares; the all-pass op-amp's GBW and second pole |
| Buffer in place (Q drive) and a vcm drive | the buffer and summer op-amps' GBW and second pole; with the I runs, Ca, Cb, cn_ap, Ci, Cf, cn_buf, Cl and cn_sum (current law at each node) |
| Every AC run, at the pins | ron, c_in_i and c_in_q: the source current is the pin's own charge plus the drop from the pin to ap_in or buf_in over ron, one ron for both routes; then c_ap_in and c_buf_in from the current law at ap_in and buf_in |
| IP operating point | rbias as the ibias voltage over the pin current read by vgen_meter, and idd_ratio as the vdd source current over that pin current |

The fit is linear least squares except for cres, which is found by a golden-section search. The bench then runs its own transistor search (the trim bench's deck), runs the fitted model in the same surroundings at every code, and prints `phase_delta_deg`, the largest difference of the I/Q phase at 1 MHz over all 32 codes, with every fitted parameter. It also prints `unity_gain_mhz`, the least unity-gain frequency of the model's op-amps, which the row model_unity_gain holds at the op-amp GBW limit of 15 MHz.

The op-amps are fitted in place rather than taken from the open-loop run, because in place they differ by up to 2.5 % in gain and 1.5 degrees in phase at 1 MHz, and that left the model 0.06 degree off (`doc/notes/model-opamp-in-place.md`).

ron is a small-signal value at vcm (0.35 V). The routes of the transistors are not linear. Over 0.27 to 0.43 V they span 10 to 18 ohm at tt and 17 to 62 ohm at ss, in the side_switch bench (`signoff sim signoff/rakwa.toml side_switch --corner tt,ss,ff --schematic -j 2`). The model leaves out this spread, since it shows only in distortion.

## Agreement

The figures below come from `make model` (the model bench at every corner, with every drawn leaf from its own extracted layout), recorded in `doc/results/model.md`, with en high and side low.

| Corner | All codes | Trimmed code (code) | 0.5 to 2 MHz, trimmed code | Least unity gain |
|---|---|---|---|---|
| tt, 27 C | 0.024 deg | 0.008 deg (13) | 0.19 deg | 23.6 MHz |
| ss, -40 C | 0.024 deg | 0.003 deg (2) | 0.14 deg | 28.2 MHz |
| ff, 85 C | 0.024 deg | 0.012 deg (28) | 0.26 deg | 21.0 MHz |

No bench compares the model with the transistors at side high.

At the trimmed code the model's gain error differs from the transistors' by up to 0.21 % (-0.651 against -0.443 % at ff, and -0.189 against -0.040 % at tt), which is close to the mismatch sigma of 0.16 % in `doc/results/mismatch.md`.
