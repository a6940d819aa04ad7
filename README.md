# Rakwa

Rakwa is a 1 MHz IF quadrature phase shifter and Hartley image-reject combiner for IHP SG13G2 (sg13_lv devices, 1.2 V). It sits behind the I/Q mixers of a low-power receiver and returns one IF signal with the image removed. The I path passes a first-order op-amp all-pass section that lags 90 degrees at 1 MHz. The Q path passes an inverting unity buffer, and an inverting summer adds the two. The buffer runs at the all-pass op-amp's noise gain of two, so the finite-GBW lag of the two op-amps cancels in the I/Q phase difference. A 5-bit binary MIM bank in the all-pass RC is set once at 27 C and nulls the process spread of R1C1. Two static pins set the mode: en powers the IP down, and side selects whether the tone above or below the LO is kept. A control leaf takes every CMOS pin (en, side, trim0 to trim4), so no pin level draws current in power-down and an open en powers the IP down.

```
             side select
in_i ──1k──▶ ┌─────────┐ ──▶ all-pass: R1, C1 bank, 100k pair, op-amp ──ap──┐
             │ straight │          ▲ trim[4:0]                                 ├──▶ summer: 3 × 100k, op-amp ──▶ out
in_q ──1k──▶ │ or cross │ ──▶ inverting buffer: Rin, Rf, op-amp ────────buf──┘          ▲ vcm
             └─────────┘ ◀── side
ibias ─────▶ bias tree ──▶ one 5 uA current to each op-amp
en, side, trim[4:0] ──▶ control leaf ──▶ rail levels to the bias tree, every op-amp, the bank and the side select
```

Every block is a hand-written SPICE subcircuit under `design/`. The 100 kohm networks carry MIM capacitors (Ca across the input resistor, Cb across the feedback resistor, Ca = Cb + Cn) so that both paths share one transfer factor and every op-amp keeps its phase margin. Their top plates face the op-amp inputs. The buffer's input resistor counts the 1 kohm source and the side switch's typical on-resistance. R1 and every 100 kohm resistor are rppd, chosen for drift (`doc/notes/r1-drift.md`). Each unit of the C1 bank has its own switch, a series pair of NMOS with a PMOS that holds the middle node at vdd while the bit is off, so off bits do not leak onto C1 (`doc/notes/bank-switch-leakage.md`).

Rakwa is drawn whole as one hard block, 219.5 by 257.85 um (56,598 um2). Every leaf is its own cell drawn by its own script under `layout/` from the kit's PCells: the core (both op-amps, R1 and the C1 bank with its switches), the feedback networks, the summer, the bias tree, the side select and the control leaf. The top cell `rakwa` places them and wires their ports, and `make layout` writes its GDS and LEF abstract. The whole block passes the kit's DRC (density and antenna rules are not run), LVS and the LEF check in `signoff run signoff/macro.toml`, which also runs the trim bench on the block extracted as one cell. Every row of the specification runs on the leaves' own extractions in `signoff/rakwa.toml`, with the top level's wires estimated from the whole extraction (`design/top_wires.sp`). The core keeps its own configuration, `signoff/core.toml`. `doc/layout.md` gives the floorplan, the pins and the matching.

| View | File | Made by |
|---|---|---|
| GDS | `build/layout/rakwa.gds` (each leaf also in `build/layout/`) | `make layout` |
| LEF abstract | `build/layout/rakwa.lef` | `make layout` |
| SPICE netlist | `design/rakwa.sp` and the leaves under `design/` | by hand |
| port-only module for the receiver's netlist | `design/rakwa.sv` | by hand |
| Verilog-A model | `model/rakwa.va` | by hand, fitted by `make model` |

## Modes

| en | side | Mode |
|---|---|---|
| high | low | running, the tone whose in_q leads in_i by 90 degrees kept (in_i = A cos wt, in_q = -A sin wt, the tone above the LO when LO_I = cos w_LO t and LO_Q = sin w_LO t) |
| high | high | running, the tone whose in_q lags in_i by 90 degrees kept |
| low | either | powered down |

With en low the bias tree opens its ibias input with a series NMOS and pulls its mirror gate line to vss, and each op-amp's bias line is pulled to vdd by its own PMOS, which turns off the tail, the output load and the diode together. Every op-amp output is then high impedance and rests near the inputs' common mode through the networks. The two op-amps of the core carry identical switches, so they still match. The bias generator of the receiver may stay on, since its PMOS mirror output stops at its own rail on the opened pin. Every bench models it that way, as a kit PMOS mirror output on its own supply source fed with 5 uA through an NMOS mirror, so the off current is the IP's vdd source alone. The pin takes 5.02 uA at tt, 4.87 uA at ss and 5.13 uA at ff from it (one operating point of the generator alone into 0.49 V). The trim code stays on its pins, so waking needs no new trim.

The CMOS pins come from the receiver's controller, which may hold them at any level while it is in reset or powers up, so only the control leaf (`design/control.sp`) sees them. en has a pull-down of about 1 Mohm of rhigh, which takes about 1.1 uA from the controller while en is high and powers the IP down when en is left open. Each other pin enters a NAND with enable whose NMOS stack holds enable's device in series, with an inverter behind it. With en low the blocks then see fixed rail levels (every bank bit off, the straight routes on) and no pin level draws current from vdd. With en high a pin at vdd/2 draws current in its own 0.3/0.5 um NAND, and the inverter behind it still gives the bank or the side select a rail level. The bank's code is therefore held off in power-down, and the trim pins are read again when en rises (`doc/notes/pins-at-mid-rail.md`, `doc/notes/control-off-budget.md`).

| Pin | Left open | In power-down |
|---|---|---|
| en | pulled low, the IP powers down | low |
| trim0 to trim4 | no defined level, no current with en low | ignored, every bank bit off |
| side | no defined level, no current with en low | ignored, the straight routes on |

With side high, four NMOS switches (100 um each) cross the routes, so in_i drives the buffer and in_q the all-pass. A swap of I and Q turns one sideband's pattern into the other's, so the tone below the LO is kept. The trim code does not depend on the side. Every route has one switch of the same size, so both paths see the same on-resistance.

## Results

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), collects these figures as minimum, typical and maximum with their sources, together with noise, offset over mismatch, the trim range, the largest load and the main curves.

The figures below come from `signoff run signoff/rakwa.toml` (rows over samples, run on this change's sources before the closing CI run) and from `make corners` (the same benches at each corner with no mismatch, `doc/results/corners.txt`), with the kit's corner models: tt (1.2 V, 27 C), ss (1.08 V, -40 C, res and cap wcs) and ff (1.32 V, 85 C, res and cap bcs). Rows that name a temperature are run at it on every corner. That sign-off run, `make corners`, `make crossings` and the datasheet were made while design/top_wires.sp lacked vcm's 21 fF of top wire, which sits behind vcm's 100 ohm source (`doc/notes/top-wires-vcm.md`). The clean-clone CI run on 9d1e128, which has it, printed the same worst figure for every row of the three sign-off tables below, at the digits given here, for the core, the whole block and the specification; only the model row's worst place moved from ss to tt, with its three corners within 0.00003 degree (0.0243 deg). Where a row spans corners, the worst figure is given with its place. In the netlist column, "extracted leaves" means every drawn leaf (core, feedback networks, summer, bias tree, side select, control leaf) from its own extracted layout (Magic, capacitance only), with the top level from its schematic and its wires from `design/top_wires.sp`, "extracted whole block" the block extracted as one cell, and "op-amp schematic" the op-amp alone from its schematic.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| I/Q phase after trim, 27 C | 88.5 to 91.5 deg | 90.24 to 90.72 deg | 90.72 at ss, 90.24 at ff | extracted leaves |
| I/Q phase after trim, 27 C, core configuration | 88.5 to 91.5 deg | 89.62 to 90.22 deg | `signoff run signoff/core.toml` | extracted core, other blocks from their schematics, top wires from design/top_wires.sp |
| Path gain mismatch, mean and 3 sigma | -1 to 1 % | -0.53 to +0.48 % | tt, 30 mismatch samples | extracted leaves |
| Image rejection after trim, 27 C | at least 35 dB | 47.1 dB | ss | extracted leaves |
| Image rejection, -40 to 85 C, code from 27 C | at least 30 dB | 40.7 dB | ss at -40 C | extracted leaves |
| Path ratio flatness, 0.5 to 2 MHz | at most 0.15 dB | 0.094 dB | ss at 85 C | extracted leaves |
| All-pass op-amp phase margin in place | at least 60 deg | 75.5 deg | ff at 85 C | extracted leaves |
| Buffer op-amp phase margin in place | at least 60 deg | 74.1 deg | ff at 85 C | extracted leaves |
| Summer op-amp phase margin in place | at least 60 deg | 64.6 deg | ff at 85 C | extracted leaves |
| Op-amp GBW | at least 15 MHz | 20.4 MHz | ss at 85 C | op-amp schematic |
| Op-amp tail margin at 0.41 V common mode | at least 0 mV | 93 mV | ss (-40 C, 1.08 V) | op-amp schematic |
| Whole channel image rejection, typical | at least 35 dB | 60.3 dB | tt | extracted leaves |
| Whole channel image rejection, every corner | at least 30 dB | 40.6 dB | ss | extracted leaves |
| Supply current, en high, bias reference included | at most 330 uA | 191.8 uA | tt | extracted leaves |
| Model against transistors, I/Q phase, all 32 codes | at most 0.3 deg | 0.024 deg | ss | extracted leaves against the model |
| Model op-amps' least unity-gain frequency (own row) | at least 15 MHz | 21.0 MHz | ff at 85 C | model, fitted in place on the extracted leaves |
| Image rejection over mismatch (stretch) | at least 40 dB | 53.6 dB | tt, 30 samples | extracted leaves |
| Phase within 0.5 deg (stretch) | 89.5 to 90.5 deg | 90.72 deg, missed | ss | extracted leaves |

The stretch row on phase misses at ss by 0.22 degree. Half a trim step there is about 0.54 degree, so the row can miss by quantisation alone, as the plan's trim budget says. It gates nothing and stands in `signoff/pending`.

The whole block has rows of its own in `signoff/macro.toml`, on the trim bench at 27 C with the block extracted as one cell:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Image rejection after trim (macro_irr_trimmed, locked) | at least 35 dB | 60.6 dB | 47.1 dB | 53.4 dB |
| Path gain error (macro_gain_error) | -0.6 to 0.6 % | -0.02 % | +0.44 % | -0.43 % |
| I/Q phase after trim (macro_phase_trimmed) | 88.5 to 91.5 deg | 90.37 deg | 90.71 deg | 90.23 deg |
| Path ratio flatness (macro_flatness) | at most 0.15 dB | 0.079 dB | 0.092 dB | 0.071 dB |
| Area (macro_area) | at most 60,000 um2 | 56,598 um2 | | |

The modes have rows of the project's own in `signoff/rakwa.toml`, with the same corners:

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| Off current from vdd, en low (idd_off) | at most 200 nA | 141.6 nA | ff at 85 C (0.40 nA at ss) | extracted leaves |
| Off current from vdd at typical (idd_off_typical) | at most 10 nA | 5.3 nA | tt | extracted leaves |
| Wake-up, en rising to every whole-cycle amplitude within 1 % (wake) | at most 5 us | 1.7 us | tt and ss (1.6 us at ff) | extracted leaves |
| Image rejection after trim, side high, 27 C (irr_side_high) | at least 35 dB | 47.1 dB | ss | extracted leaves |
| Whole channel, side high, tones exchanged (function_side_high) | at least 35 dB | 60.3 dB | tt | extracted leaves |
| Side switch on-resistance at 0.27 and 0.43 V (side_switch_ohm) | at most 100 ohm | 61.9 ohm | ss, 0.43 V (17.6 ohm at tt, 11.1 ohm at ff) | extracted side select |
| Side switch off-route resistance (side_switch_off) | at least 10 Mohm | 498 Mohm | ff at 85 C | extracted side select |
| vdd current, en low, the other CMOS pins at vdd/2 (pins_midrail_off) | at most 200 nA | 144.8 nA | ff at 85 C (5.5 nA at tt, 0.39 nA at ss) | extracted leaves |
| Supply current, en high, the other CMOS pins at vdd/2 (pins_midrail_on) | at most 330 uA | 224.0 uA | ff at 85 C (202.1 uA at tt, 182.3 uA at ss) | extracted leaves |
| vdd current 100 us after en is let go from vdd/2 (en_open) | at most 200 nA | 141.6 nA | ff at 85 C (5.4 nA at tt, 0.39 nA at ss) | extracted leaves |

Two goals of the project's own sit above the specification's limits: image rejection after trim of at least 45 dB (47.1 dB) and over temperature of at least 40 dB (40.7 dB). Both pass in `signoff run`, the second with little room, at ss and -40 C.

Trim codes and untrimmed figures at 27 C (trim bench, extracted leaves, `make corners`). The untrimmed figures are taken at the typical code 13.

| Corner | Code | Codes left below / above | Phase untrimmed | IRR untrimmed | Phase trimmed | IRR trimmed |
|---|---|---|---|---|---|---|
| tt | 13 | 13 / 18 | 90.38 deg | 60.1 dB | 90.38 deg | 60.1 dB |
| ss | 2 | 2 / 29 | 79.90 deg | 20.9 dB | 90.72 deg | 47.1 dB |
| ff | 28 | 28 / 3 | 101.85 deg | 19.9 dB | 90.24 deg | 53.1 dB |

ff now picks code 28 and leaves three codes above it, one more than the plan's two.

At tt the bank nulls an R1C1 error from -21.0 % (code 31) to +26.4 % (code 0), in mean steps of 1.53 % of R1C1 (datasheet, from the trim bench's code table of the sign-off run on the extracted leaves).

The whole channel (channel bench, extracted leaves, `make corners`) gives 78.8 mV peak of wanted output at tt, an untrimmed output offset of 0.35 mV without mismatch (0.26 mV at ss, 0.49 mV at ff), and 191.8 uA from the supply with en high, of which 5.0 uA is the bias reference into ibias. With side high and the tones exchanged it gives 60.3 dB at tt, 40.7 dB at ss and 44.4 dB at ff. Powered down, out still carries 4.0 mV (tt), 3.2 mV (ss) and 4.7 mV (ff) of the 1 MHz tones through the passive networks (the wake bench's off window, against about 79 mV running). The off bench at ff reads 141.6 nA, of which the control leaf takes about 24 nA by a kit run of its schematic alone (`doc/notes/control-off-budget.md`, and `doc/notes/off-current.md` for the blocks before the control leaf was added). The largest load on out that keeps 60 degrees of phase margin in every loop at every corner and temperature is 2.5 pF, with 100 kohm to vcm (`make load-sweep`, extracted leaves, recorded in `doc/results/load-sweep.csv`). At 2.75 pF the summer keeps 59.8 degrees at ff and 85 C, where the schematic summer had kept 60.8.

The long mismatch runs (`make mismatch` and `make mismatch SEED=11`, tt, 27 C, 200 samples each) were made before the whole block was drawn, on the extracted core with the other blocks from their schematics, and were not run again on the extracted leaves. They ran every sample. At the default draw the gain error is -0.48 to +0.47 % at mean and 3 sigma, the image rejection at least 46.8 dB and the trimmed phase 89.53 to 90.43 degrees. At seed 11 they are -0.58 to +0.55 %, 47.7 dB and 89.52 to 90.42 degrees. They are recorded in `doc/results/mismatch.md` and `doc/results/mismatch-seed-11.md`.

The Verilog-A model (`model/rakwa.va`, described in `doc/model.md`) has the IP's pins, side select and power-down included. It is fitted at each corner by the model bench from block runs at that corner: the op-amp open loop, the resistor networks at DC, the all-pass in place over every code and the buffer in place, and the side switch from the drop between the pins and the internal inputs. It then runs at every code beside the transistors' own trim search. Over all 32 codes it is within 0.024 degree of the transistors' I/Q phase at 1 MHz at every corner (`make model`, extracted leaves). `make model` records it at every corner and runs image rejection from 0.5 to 2 MHz on the model over 1000 mismatch draws, in `doc/results/model.md`. Those are model results. No bench compares the model with the transistors at side high. The datasheet, `doc/datasheet.md`, is built by `make datasheet` from the last `signoff run`, the model record, the load sweep and short runs of its own.

The trim search and the model's fit reach their operating points by source stepping alone, which is about 2.7 times faster than gmin stepping here. Where ngspice falls back to its transient op, the deck is run again with gmin stepping, and the bench prints gmin_reruns (`doc/notes/bias-generator-source-stepping.md`).

Planted faults are patches in `tests/faults/` that `signoff run` applies to a copy. Each circuit fault patches a drawn block's script and its schematic alike and is rebuilt with `make layout` (`doc/notes/faults-on-drawn-leaves.md`). In `signoff/rakwa.toml`, ca_without_cn (Ca sized as Cb alone) is a listed miss on irr_trimmed (44.4 dB at ff) and is caught on ratio_flatness (0.154 dB at ff and 85 C), miller_cap_oversized (the op-amp's Miller capacitor drawn with one side doubled) is caught on opamp_gbw on the transistors (12.4 MHz at ss and 85 C) and on model_unity_gain, the model's fitted op-amps (13.9 MHz at ff), side_cross_gate (the cross routes' gate bar joined to sideb, so straight and crossed routes are on together) is caught on side_switch_off, and trim_gate_without_en (trim4's NAND in the control leaf with its stack node joined to vss, so enable's series device no longer opens it) is caught on pins_midrail_off (18,073 nA at ff, and every corner misses). The listed miss stays, so two entries of the Ca patch rerun the trim bench. In `signoff/macro.toml`, ap_inn_long_route (ap_inn routed out along the channel and back, about 300 um) is caught on macro_gain_error (-0.76 % at ff). In `signoff/core.toml`, r1_end_open (R1 left open at the bank) is caught by LVS.

Rakwa has no logic. The trim code, en and side are held on their pins, so no logic flow, logic bench or slack check is built.

The six crossings of the ranges (slow MOS hot, and at 1.32 V and cold; fast MOS at 1.08 V and hot, and cold; each MOS corner against the opposite passives) are run by `make crossings` (the opamp, stability, trim, bank, off, side_switch and pins benches, extracted leaves, no mismatch) and recorded in `doc/results/crossings.md`. Every binding row and every row of the project's own that those benches serve is met there, at worst 40.4 dB of image rejection over temperature (slow MOS at 1.32 V, -40 C), 73.0 degrees of buffer phase margin (slow MOS with bcs passives), 117.7 nA of off current, 121.0 nA with the CMOS pins at vdd/2 and en low, 229.0 uA with them at vdd/2 and en high, 117.8 nA 100 us after en is let go, and 61.9 ohm of side switch. Two rows read as missed there. idd_off_typical does only because signoff sim applies that tt row to every crossing corner, as the record says. The stretch row on phase (at most 0.5 degree off) misses at three crossings, at worst 90.75 degrees (fast MOS with wcs passives), by the trim's quantisation as at ss.

## Use

The project needs ngspice 45, OpenVAF, KLayout, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command, which also runs DRC, LVS and extraction. Only SIGNOFF PASS from `signoff` is signed off. What is not met or not built yet is listed in `signoff/pending`. The remaining set-up (make, patch, git and the Python packages numpy, pytest and matplotlib) is installed by `.ci/run`, and every make target that runs Python installs the packages from `requirements.txt` when one is missing:

```
bash .ci/run      # set-up, then the tests
make typ          # the whole channel on transistors at typical
```

The test command, which CI runs, is:

```
make test
```

It runs pytest, draws the block, compiles the model, and then runs `signoff run` on each configuration in `signoff/`, side by side, each into its own log under `build/logs/`: `signoff/rakwa.toml` holds every row of the specification on the extracted leaves, `signoff/macro.toml` the whole block's DRC, LVS, LEF check, extraction and its own rows, and `signoff/core.toml` the drawn core's DRC, LVS, extraction and its own row.

Other targets are `make layout` (the GDS of the whole block and of each leaf, and the LEF abstract, in `build/layout/`, never committed), `make pex` (the extracted core and whole block), `make layout-png` (`doc/layout.png` and `doc/layout-core.png`), `make corners` (`doc/results/corners.txt`), `make crossings` (`doc/results/crossings.md`), `make mismatch` (200 samples, recorded in `doc/results/mismatch.md` with any failures, or with `SEED=11` another draw in `doc/results/mismatch-seed-11.md`), `make load-sweep` (the stability bench over the load capacitance, `doc/results/load-sweep.csv`), `make trim CORNER=ss` (the code table at 27 C), `make model-osdi` (`build/model/rakwa.osdi`), `make model` (the model bench at every corner and the long model records in `doc/results/model.md`) and `make datasheet` (`doc/datasheet.md`, after `make test`, `make model` and `make load-sweep`).

`.ci/run` on a clean clone of 1aa14c6 (the control leaf with its review fixes, the fault patches made again and every control device's reason beside it), with an empty HOME, CI=true and a read-only copy of shared/ beside it, ran in 22 min 46 s wall on 8 cores and exited 0, with pytest at 398 passed. The three configurations ran side by side, each allowed eight times as many runs as there are cores, and the machine's memory in use peaked at 5.6 GB (free, every 10 s). The specification's rows on the extracted leaves took 15.8 min for their benches and 6.3 min for the planted faults; the whole block's configuration took 8.7 min for its rows, 2.3 min for DRC and 2.9 min for its fault beside them. Its figures are those of the run on 9d1e128 named above.

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block: opamp, cap_bank, core, feedback, summer, bias_tree, side_select, control and the top rakwa, the top's estimated wires (top_wires.sp) and the port-only module (rakwa.sv) |
| `layout/` | KLayout scripts of the top cell and every leaf (core with opamp, bank and r1, feedback, summer, bias_tree, side_select, control), the LEF writer and the picture script |
| `benches/` | plain ngspice decks: opamp (open loop), stability (Tian's loop gain in place), cap_bank (the bank's loss at four codes), off (supply current with en low), wake (wake-up from power-down), pins (supply current with the CMOS pins at mid-rail and with en open), side_switch (the side select's routes), noise and offset (for the datasheet) |
| `model/` | the Verilog-A model |
| `rakwa/` | the measurement package, the fit of the model, the datasheet generator with its template, the wake bench's post script, the load sweep's record, and the trim, channel and model benches, which are command benches |
| `signoff/` | the configurations of the specification's rows (rakwa), the whole drawn block (macro) and the drawn core (core), their locked rows and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model description, design review table, design notes, recorded results |

References are cited by title: Design and simulation of 90 degree phase shifter (K. Miura, K. Sasaki, H. Inoue, Akita University, in Japanese), and LSI design techniques for a highly-sensitive variable-bandwidth three-phase software-defined wireless receiver (M. Ugajin, N. Itoh, Nippon Institute of Technology, in Japanese).
