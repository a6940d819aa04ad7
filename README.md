# Rakwa

Rakwa is a 1 MHz IF quadrature phase shifter and Hartley image-reject combiner for IHP SG13G2 (sg13_lv devices, 1.2 V). It sits behind the I/Q mixers of a low-power receiver and returns one IF signal with the image removed. The I path passes a first-order op-amp all-pass section that lags 90 degrees at 1 MHz. The Q path passes an inverting unity buffer, and an inverting summer adds the two. The buffer runs at the all-pass op-amp's noise gain of two, so the finite-GBW lag of the two op-amps cancels in the I/Q phase difference. A 5-bit binary MIM bank in the all-pass RC is set once at 27 C and nulls the process spread of R1C1.

```
in_i ──1k──▶ all-pass: R1, C1 bank, 100k pair, op-amp ──ap──┐
                 ▲ trim[4:0]                                  ├──▶ summer: 3 × 100k, op-amp ──▶ out
in_q ──1k──▶ inverting buffer: Rin, Rf, op-amp ────────buf──┘          ▲ vcm
ibias ─────▶ bias tree ──▶ one 5 uA current to each op-amp
```

Every block is a hand-written SPICE subcircuit under `design/`. The 100 kohm networks carry MIM capacitors (Ca across the input resistor, Cb across the feedback resistor, Ca = Cb + Cn) so that both paths share one transfer factor and every op-amp keeps its phase margin. Their top plates face the op-amp inputs. The buffer's input resistor counts the 1 kohm source. R1 and every 100 kohm resistor are rppd, chosen for drift (`doc/notes/r1-drift.md`). Each unit of the C1 bank has its own switch, a series pair of NMOS with a PMOS that holds the middle node at vdd while the bit is off, so off bits do not leak onto C1 (`doc/notes/bank-switch-leakage.md`).

The core (both op-amps, R1 and the C1 bank with its switches) is drawn by `layout/core.py` from the kit's PCells, 149.6 by 160.9 um (24,061 um2). It passes the kit's DRC (density and antenna rules are not run) and LVS in `signoff run signoff/core.toml`, and every row runs on its extraction. The feedback networks, the summer and the bias tree stay schematics with estimated wire loads. `doc/layout.md` gives the floorplan and the matching.

## Results

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), collects these figures as minimum, typical and maximum with their sources, together with noise, offset over mismatch, the trim range and the main curves.

The figures below come from `signoff run signoff/rakwa.toml` as CI runs it (rows over samples) and from `make corners` (the same benches at each corner with no mismatch), with the kit's corner models: tt (1.2 V, 27 C), ss (1.08 V, -40 C, res and cap wcs) and ff (1.32 V, 85 C, res and cap bcs). Rows that name a temperature are run at it on every corner. Where a row spans corners, the worst figure is given with its place. In the netlist column, "extracted core" means the core from its extracted layout (Magic, capacitance only) with the other blocks from their schematics, and "op-amp schematic" means the op-amp alone from its schematic.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| I/Q phase after trim, 27 C | 88.5 to 91.5 deg | 89.68 to 90.26 deg | 89.68 at tt, 90.26 at ff | extracted core |
| I/Q phase after trim, 27 C, core configuration | 88.5 to 91.5 deg | 89.68 to 90.26 deg | `signoff run signoff/core.toml` | extracted core |
| Path gain mismatch, mean and 3 sigma | -1 to 1 % | -0.38 to 0.45 % | tt, 30 mismatch samples | extracted core |
| Image rejection after trim, 27 C | at least 35 dB | 50.5 dB | ff | extracted core |
| Image rejection, -40 to 85 C, code from 27 C | at least 30 dB | 41.7 dB | tt at 85 C | extracted core |
| Path ratio flatness, 0.5 to 2 MHz | at most 0.15 dB | 0.095 dB | ss at 85 C | extracted core |
| All-pass op-amp phase margin in place | at least 60 deg | 76.4 deg | ff at 85 C | extracted core |
| Buffer op-amp phase margin in place | at least 60 deg | 74.9 deg | ff at 85 C | extracted core |
| Summer op-amp phase margin in place | at least 60 deg | 65.7 deg | ff at 85 C | extracted core |
| Op-amp GBW | at least 15 MHz | 20.4 MHz | ss at 85 C | op-amp schematic |
| Op-amp tail margin at 0.41 V common mode | at least 0 mV | 93 mV | ss (-40 C, 1.08 V) | op-amp schematic |
| Whole channel image rejection, typical | at least 35 dB | 50.6 dB | tt | extracted core |
| Whole channel image rejection, every corner | at least 30 dB | 45.1 dB | ss | extracted core |
| Supply current, bias reference included | at most 330 uA | 192 uA | tt | extracted core |
| Model against transistors, I/Q phase, all 32 codes | at most 0.3 deg | 0.023 deg | ss (0.015 at ff) | extracted core against the model |
| Model op-amps' least unity-gain frequency (own row) | at least 15 MHz | 21.1 MHz | ff at 85 C | model, fitted in place (extracted core, summer schematic) |
| Image rejection over mismatch (stretch) | at least 40 dB | 47.8 dB | tt, 30 samples | extracted core |
| Phase within 0.5 deg (stretch) | 89.5 to 90.5 deg | 89.68 to 90.26 deg | tt and ff | extracted core |

Trim codes and untrimmed figures at 27 C (trim bench, extracted core, `make corners`). The untrimmed figures are taken at the typical code 13.

| Corner | Code | Codes left below / above | Phase untrimmed | IRR untrimmed | Phase trimmed | IRR trimmed |
|---|---|---|---|---|---|---|
| tt | 13 | 13 / 18 | 89.68 deg | 51.7 dB | 89.68 deg | 51.7 dB |
| ss | 2 | 2 / 29 | 79.25 deg | 20.6 dB | 90.00 deg | 54.4 dB |
| ff | 27 | 27 / 4 | 101.12 deg | 20.2 dB | 90.26 deg | 50.5 dB |

The whole channel (channel bench, extracted core, `make corners`) gives 78.7 mV peak of wanted output at tt, an untrimmed output offset of 0.15 mV without mismatch (0.26 mV at ss, 0.41 mV at ff), and 192 uA from the supply. Its image rejection at tt (50.6 dB) agrees with the trim bench's AC figure (51.7 dB) within 1.1 dB. The long mismatch run (`make mismatch`, extracted core, tt, 27 C) ran all 200 samples, with a gain error of -0.45 to +0.45 % at mean and 3 sigma, at least 47.8 dB of image rejection and a trimmed phase of 89.53 to 90.42 degrees. It is recorded in `doc/results/mismatch.md`.

The Verilog-A model (`model/rakwa.va`, described in `doc/model.md`) is fitted at each corner by the model bench from block runs at that corner: the op-amp open loop, the resistor networks at DC, the all-pass in place over every code and the buffer in place. It then runs at every code beside the transistors' own trim search. Over all 32 codes it is within 0.023 degree of the transistors' I/Q phase at 1 MHz. `make model` records it at every corner and runs image rejection from 0.5 to 2 MHz on the model over 1000 mismatch draws, in `doc/results/model.md`. Those are model results. The datasheet, `doc/datasheet.md`, is built by `make datasheet` from the last `signoff run`, the model record and short runs of its own.

Planted faults are patches in `tests/faults/` that `signoff run` applies to a copy. In `signoff/rakwa.toml`, ca_without_cn (Ca sized as Cb alone) is a listed miss on irr_trimmed and is caught on ratio_flatness, and miller_cap_oversized (the op-amp's Miller capacitor entered with its side doubled) is caught on opamp_gbw on the transistors and on model_unity_gain, the model's fitted op-amps. A third entry of that patch is aimed at the goal on the model's figure, which `signoff` refuses, so it stays open in `signoff/pending` with a reason starting with "tool:". In `signoff/core.toml`, r1_end_open (R1 left open at the bank) is caught by LVS.

Rakwa has no logic. The trim code is held on its five pins, so no logic flow, logic bench or slack check is built.

The six crossings of the ranges (slow MOS hot, and at 1.32 V and cold; fast MOS at 1.08 V and hot, and cold; each MOS corner against the opposite passives) are run by `make crossings` (the opamp, stability, trim and bank benches, extracted core, no mismatch) and recorded in `doc/results/crossings.md`. Every row that those benches serve is met there, at worst 42.5 dB of image rejection over temperature and 74.2 degrees of buffer phase margin (both with slow MOS and bcs passives).

## Use

The project needs ngspice 45, OpenVAF, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command, which also runs DRC, LVS and extraction. Only SIGNOFF PASS from `signoff` is signed off. What is not met or not built yet is listed in `signoff/pending`. The remaining set-up (make, patch, git and the Python packages numpy, pytest and matplotlib) is installed by `.ci/run`, and every make target that runs Python installs the packages from `requirements.txt` when one is missing:

```
bash .ci/run      # set-up, then the tests
make typ          # the whole channel on transistors at typical
```

The test command, which CI runs, is:

```
make test
```

It runs pytest, draws the core, compiles the model, and then runs `signoff run` on each configuration in `signoff/`: `signoff/rakwa.toml` holds every row of the specification, and `signoff/core.toml` holds the drawn core's DRC, LVS, extraction and its own row.

Other targets are `make layout` (build/layout/core.gds, never committed), `make pex` (the extracted core), `make layout-png` (`doc/layout.png`), `make corners` (`doc/results/corners.txt`), `make crossings` (`doc/results/crossings.md`), `make mismatch` (200 samples, recorded in `doc/results/mismatch.md` with any failures), `make trim CORNER=ss` (the code table at 27 C), `make model-osdi` (`build/model/rakwa.osdi`), `make model` (the model bench at every corner and the long model records in `doc/results/model.md`) and `make datasheet` (`doc/datasheet.md`, after `make test` and `make model`).

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block: bias_tree, opamp, cap_bank, feedback (leaves), core (drawn), summer, rakwa |
| `layout/` | KLayout scripts of the drawn core and its blocks (opamp, bank, r1, core) and the picture script |
| `benches/` | plain ngspice decks: opamp (open loop), stability (Tian's loop gain in place), cap_bank (the bank's loss at four codes), noise and offset (for the datasheet) |
| `model/` | the Verilog-A model |
| `rakwa/` | the measurement package, the fit of the model, the datasheet generator, and the trim, channel and model benches, which are command benches |
| `signoff/` | the configurations of the whole IP and of the drawn core, their locked rows and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, model description, design review table, design notes, recorded results |

References are cited by title: Design and simulation of 90 degree phase shifter (K. Miura, K. Sasaki, H. Inoue, Akita University, in Japanese), and LSI design techniques for a highly-sensitive variable-bandwidth three-phase software-defined wireless receiver (M. Ugajin, N. Itoh, Nippon Institute of Technology, in Japanese).
