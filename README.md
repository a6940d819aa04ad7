# Rakwa

Rakwa is a 1 MHz IF quadrature phase shifter and Hartley image-reject combiner for IHP SG13G2 (sg13_lv devices, 1.2 V). It sits behind the I/Q mixers of a low-power receiver and returns one IF signal with the image removed. The I path passes a first-order op-amp all-pass section that lags 90 degrees at 1 MHz. The Q path passes an inverting unity buffer, and an inverting summer adds the two. The buffer runs at the all-pass op-amp's noise gain of two, so the finite-GBW lag of the two op-amps cancels in the I/Q phase difference. A 5-bit binary MIM bank in the all-pass RC is set once at 27 C and nulls the process spread of R1C1.

```
in_i ──1k──▶ all-pass: R1, C1 bank, 100k pair, op-amp ──ap──┐
                 ▲ trim[4:0]                                  ├──▶ summer: 3 × 100k, op-amp ──▶ out
in_q ──1k──▶ inverting buffer: Rin, Rf, op-amp ────────buf──┘          ▲ vcm
ibias ─────▶ bias tree ──▶ one 5 uA current to each op-amp
```

Every block is a hand-written SPICE subcircuit under `design/`. The 100 kohm networks carry MIM capacitors (Ca across the input resistor, Cb across the feedback resistor, Ca = Cb + Cn) so that both paths share one transfer factor and every op-amp keeps its phase margin. The buffer's input resistor counts the 1 kohm source. R1 and every 100 kohm resistor are rppd, chosen for drift (`doc/notes/r1-drift.md`).

## Results

All figures come from the schematic (no layout is drawn yet), from `signoff run signoff/rakwa.toml` as CI runs it, with the kit's corner models: tt (1.2 V, 27 C), ss (1.08 V, -40 C, res and cap wcs) and ff (1.32 V, 85 C, res and cap bcs). Rows that name a temperature are run at it on every corner. Where a row spans corners, the worst figure is given with its place.

| Row | Limit | Figure | Where |
|---|---|---|---|
| I/Q phase after trim, 27 C | 88.5 to 91.5 deg | 89.51 to 90.32 deg | worst at ss |
| Path gain mismatch, mean and 3 sigma | -1 to 1 % | -0.31 to 0.32 % | tt, 30 mismatch samples |
| Image rejection after trim, 27 C | at least 35 dB | 47.9 dB | ss |
| Image rejection, -40 to 85 C, code from 27 C | at least 30 dB | 40.2 dB | ss at 85 C |
| Path ratio flatness, 0.5 to 2 MHz | at most 0.15 dB | 0.105 dB | ff at 85 C |
| All-pass op-amp phase margin in place | at least 60 deg | 77.4 deg | ff at 85 C |
| Buffer op-amp phase margin in place | at least 60 deg | 76.0 deg | ff at 85 C |
| Summer op-amp phase margin in place | at least 60 deg | 65.7 deg | ff at 85 C |
| Op-amp GBW | at least 15 MHz | 20.4 MHz | ss at 85 C |
| Op-amp tail margin at 0.41 V common mode | at least 0 mV | 93 mV | ss (-40 C, 1.08 V) |
| Whole channel image rejection, typical | at least 35 dB | 49.6 dB | tt |
| Whole channel image rejection, every corner | at least 30 dB | 43.2 dB | ff |
| Supply current, bias reference included | at most 330 uA | 192 uA | tt |
| Model against transistors | at most 0.3 deg | not built | see `signoff/pending` |
| Image rejection over mismatch (stretch) | at least 40 dB | 47.3 dB | tt, 30 samples |
| Phase within 0.5 deg (stretch) | 89.5 to 90.5 deg | 89.51 deg | ss |

Trim codes and untrimmed figures at 27 C (trim bench, schematic). The untrimmed figures are taken at the typical code 13.

| Corner | Code | Codes left below / above | Phase untrimmed | IRR untrimmed | Phase trimmed | IRR trimmed |
|---|---|---|---|---|---|---|
| tt | 13 | 13 / 18 | 90.32 deg | 49.9 dB | 90.32 deg | 49.9 dB |
| ss | 3 | 3 / 28 | 79.69 deg | 20.9 dB | 89.51 deg | 47.9 dB |
| ff | 28 | 28 / 3 | 101.99 deg | 19.6 dB | 89.90 deg | 51.1 dB |

The whole channel (channel bench, schematic) gives 78.5 mV peak of wanted output at tt, an untrimmed output offset of 0.11 mV without mismatch, and 192 uA from the supply. Its image rejection at tt (49.6 dB) agrees with the trim bench's AC figure (49.9 dB) within 0.3 dB. The long mismatch run is in `doc/results/mismatch.md`.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only SIGNOFF PASS from `signoff` is signed off. What is not met or not built yet is listed in `signoff/pending`. The remaining set-up (make, patch, numpy and pytest) is installed by `.ci/run`:

```
bash .ci/run      # set-up, then the tests
make typ          # the whole channel on transistors at typical
```

The test command, which CI runs, is:

```
make test
```

It runs pytest and then `signoff run` on each configuration in `signoff/`.

Other targets are `make corners`, `make mismatch` (200 samples, recorded in `doc/results/mismatch.md` with any failures) and `make trim CORNER=ss` (the code table at 27 C). `make layout`, `make pex`, `make model` and `make datasheet` are not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block: bias_tree, opamp, cap_bank, feedback (leaves), core, summer, rakwa |
| `benches/` | plain ngspice decks: opamp (open loop), stability (Tian's loop gain in place) |
| `rakwa/` | the measurement package and the trim and channel benches, which are command benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, recorded results |

References are cited by title: Design and simulation of 90 degree phase shifter (K. Miura, K. Sasaki, H. Inoue, Akita University, in Japanese), and LSI design techniques for a highly-sensitive variable-bandwidth three-phase software-defined wireless receiver (M. Ugajin, N. Itoh, Nippon Institute of Technology, in Japanese).
