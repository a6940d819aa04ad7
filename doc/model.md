# Verilog-A model

`model/rakwa.va` is a behavioural model of the whole IP with its pins (in_i, in_q, vcm, ibias, trim0 to trim4, out, vdd, vss). It is continuous-time only, written with branch contributions and `ddt()`, and compiled by OpenVAF into `build/model/rakwa.osdi` (`make model-osdi`, never committed). The model bench in `signoff/rakwa.toml` fits it at each corner and compares it with the transistors. `make model` runs that bench at every corner and then the long records of `doc/results/model.md`, which are model results.

## What the model holds

- The all-pass: R1, C1(code) to ground at ap_inp, Ra with Ca and Rb with Cb around the op-amp, and the capacitance cn_ap from ap_inn to ground.
- The buffer: Rin with Ci and Rf with Cf, and cn_buf at buf_inn. The summer: Rp, Rq and Rs, the lead capacitor Cl and cn_sum at sum_inn.
- Every resistor carries its own capacitance to vss as a T of two halves, with 2/3 of it in the middle and 1/6 at each end, which is a uniform RC line to first order. cres is that capacitance for every 10 kohm.
- Three two-pole op-amps with one A0, each with its own GBW (A0 times the first pole), second pole and the capacitance cin between its inputs. The output rests at vcm and is driven through 1 ohm.
- The pin loads c_in_i and c_in_q, so that the bench's 1 kohm sources load both paths as they load the transistors. The path gain mismatch comes from the fitted resistors and capacitors of the two paths.
- The bias pin as a resistor, and a supply current that is a fixed multiple of the bias current.

C1 is read from the trim pins through a logistic step of 20 mV width at half the supply, so the operating point and AC stay continuous:

C1 = c1_fixed + sum over k of c1_bit_k b_k + sum over pairs i < j of c1_cross_ij (b_i + b_j - 2 b_i b_j)

The pair terms count while exactly one bit of the pair is on, because an off unit's floating bottom node couples to an on neighbour's grounded one (`doc/notes/model-bank-coupling.md`).

## Fit

The model bench runs these blocks at the run corner and temperature, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the core is its extraction and the other blocks are schematics:

| Run | Gives |
|---|---|
| Op-amp open loop, DC servo, 50 kohm and 0.77 pF load | A0 |
| Feedback networks and summer at DC, 0.1 V across each resistor | Ra, Rb, Rin, Rf, Rp, Rq, Rs; R1 as 8/10 of Ra |
| All-pass in place, every code, 0.5 to 2 MHz | C1 for each code, cin and cres (current law at ap_inp); then the bank weights and couplings by least squares; the all-pass op-amp's GBW and second pole |
| Buffer in place (Q drive) and a vcm drive | the buffer and summer op-amps' GBW and second pole; with the I runs, Ca, Cb, cn_ap, Ci, Cf, cn_buf, Cl, cn_sum, c_in_i and c_in_q (current law at each node) |
| IP operating point | bias pin resistance and supply current ratio |

The fit is linear least squares except for cres, which is found by a golden-section search. The bench then runs its own transistor search (the trim bench's deck), runs the fitted model in the same surroundings at every code, and prints `phase_delta_deg`, the largest difference of the I/Q phase at 1 MHz over all 32 codes, with every fitted parameter. It also prints `unity_gain_mhz`, the least unity-gain frequency of the model's op-amps, which the row model_unity_gain and a goal hold at the op-amp GBW limit of 15 MHz.

The op-amps are fitted in place rather than taken from the open-loop run, because in place they differ by up to 2.5 % in gain and 1.5 degrees in phase at 1 MHz, and that left the model 0.06 degree off (`doc/notes/model-opamp-in-place.md`).

## Agreement

In `signoff run signoff/rakwa.toml` (model bench, extracted core), the model is within 0.023 degree of the transistors' I/Q phase at 1 MHz over all 32 codes at tt (27 C) and ss (-40 C), and within 0.015 degree at ff (85 C). At the trimmed code it is within 0.014 degree, and within 0.23 degree over 0.5 to 2 MHz. Its gain error differs from the transistors' by up to 0.1 %, which is below the mismatch spread of 0.15 %. `doc/results/model.md` gives these figures for each corner with every fitted parameter.
