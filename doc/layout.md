# Layout

Rakwa is drawn whole as one hard block. Every leaf is its own cell, drawn by its own script under `layout/` from the kit's PCells (SG13_dev), one at a time, with every wire a straight segment. The top cell `rakwa` (`layout/rakwa.py`) places the leaves and wires their ports without a general router, and `layout/lef.py` writes the LEF abstract from the drawn block. `make layout` writes `build/layout/rakwa.gds`, `build/layout/rakwa.lef` and a GDS of each leaf with its own port labels, and none of them is committed. `make pex` extracts the core and the whole block with capacitance only.

![Whole block layout](layout.png)

The pictures are made by `make layout-png`, `doc/layout.png` from `build/layout/rakwa.gds` and `doc/layout-core.png` from `build/layout/core.gds`.

## Floorplan

The block is 219.5 by 257.85 um (56,598 um2, the rakwa.area_um2 figure of `signoff run signoff/macro.toml`). Places are the lower left corner of each leaf's bounding box, with the block's lower left at the origin.

| Leaf | Script | Place (um) | Size (um) |
|---|---|---|---|
| core | `layout/core.py` | 35.15, 7.20 | 150.58 by 160.86 |
| summer | `layout/summer.py` | 146.30, 7.20 | 66.00 by 91.55 |
| feedback networks | `layout/feedback.py` | 39.16, 182.35 | 158.07 by 67.84 |
| side select | `layout/side_select.py` | 16.70, 184.35 | 18.30 by 26.39 |
| bias tree | `layout/bias_tree.py` | 7.18, 213.85 | 27.82 by 22.00 |
| control leaf | `layout/control.py` | 19.15, 7.85 | 13.65 by 53.60 |

The core sits at the bottom, with its bank's trim ports near its south edge. The summer fills the empty lower right corner of the core's bounding box, below R1's in_i wire and beside R1, and reaches past the core's east edge to the output pin. The feedback networks lie above the core, placed so that their ap_inn pad is straight above the core's ap_inn port, and their other pads are within 4.1 um of the core's ports below them. A channel of eight Metal3 tracks runs between the core and the networks, with Metal4 risers from the ports. The side select is placed next to the networks' inputs on the west, and the bias tree above it.

The control leaf sits west of the core, right above the CMOS pins on the south edge, and no other leaf sees a pin. Its five rail-level trim bits run east on Metal4 below the core to the core's trim ports. enable and enable_b rise on Metal4 up the west side, past the side select, to the bias tree, and enable meets its channel track to the core and the summer on the way. side_hi and side_lo rise to the side select's two gate pads. The en pull-down is a serpentine of eight rhigh units (0.5 by 42 um) above the leaf's gates.

ap_inn is one Metal4 riser of about 15 um from the core into the networks, since each fF on it costs about 0.031% of the all-pass gain. The whole extraction puts 0.9 fF of top-level wire on ap_inn and 1.2 fF on buf_inn. ap_in, which the 1 kohm source drives, goes to the networks from the side select and round the east side of the core to R1's end, 21 fF in all. The summer's amplifier output is its own port, joined to out by one Metal3 wire in the top cell.

vss and vdd run as two TopMetal1 rings (2 um wide, vss outside) with a pin on every side. The core's Metal3 rails run out to the rings on both sides, and every other leaf's supply pads reach the nearest ring. Signal pins pass under the rings on Metal3 or Metal4. Nothing is routed over a MIM on Metal5 or TopMetal1.

## Pins

| Pin | Edge | Layer |
|---|---|---|
| in_i, in_q | west | Metal3 |
| out | east | Metal3 |
| trim0 to trim4, en, side | south | Metal3 |
| ibias | north | Metal3 |
| vcm | north | Metal4 |
| vdd, vss | every side | TopMetal1 |

The LEF abstract gives each pin on its own net's metal and covers every other piece of metal, grown by 0.5 um so that neighbouring wires merge, with obstructions on each metal layer.

## Matching

- Op-amp input pair: each device is 16 fingers of 8/1 um in two rows, common centroid (ABBAABBA over BAABBAAB), with a dummy at each row end tied to the tail.
- Op-amp mirror: the bottom devices (5/2 um, drawn as 4 fingers of 1.25 um) and the top devices (20/1 um, 4 fingers of 5 um) are each ABBA with dummies at the ends. The supply row (bias diode, tail and second-stage load, 5/2 um fingers) interleaves the tail about the diode, with a dummy at each end.
- The two core op-amps are the same cell, placed side by side in the same orientation. The summer uses that cell too.
- R1: eight 10 kohm rppd units (1 by 38.65 um) in one row at a 1.84 um pitch, joined as a serpentine, with a dummy unit at each end whose two ends are tied to vss.
- C1 bank: all 77 MIM units (45 fixed, the odd unit, 31 switched) sit in one 9 by 9 array with a ring of 40 dummy units. Bit 0 is the centre unit and every bit is point-symmetric about it. Each switched unit has its own switch under its plate, so each bottom-plate node is the plate and one via stack (1.9 fF extracted).
- Feedback resistors: Ra, Rb, Rin and Rf are one row of 40 units in the order ABCD DCBA repeated five times, so each resistor's centroid is the row's, with a dummy at each end. The short segment of Rin sits beside Rin's first unit at buf_inn.
- Feedback capacitors: one 7 by 6 array of MIM units inside one ring of dummies at an 8.51 um pitch. The all-pass path takes the three south rows and the buffer the three north rows, mirrored about the middle. Each path's Ca and Cb units form a checkerboard about its own centre, with the Cn part in the centre slot.
- Summer resistors: the two inputs and the feedback resistor are one row of 30 units in the order ABC CBA repeated five times, with a dummy at each end.
- Bias tree: the diode and the three mirror outputs (4/12 um) are one row in the same orientation, with a tied-off dummy at each end.
- Side select: the four 100/0.13 um routes are two rows of two, mirrored about shared gate bars, so both routes that feed each op-amp input are drawn alike.
- Control leaf: the six pin gates (a NAND with enable and an inverter, every device 0.3/0.5 um) sit in two rows of shared diffusion under one NWell. Nothing in it needs to match.

Every dummy has all of its terminals on one net, so LVS drops it and the schematics need no line for it.

## Checks

`signoff run signoff/macro.toml` runs the kit's KLayout DRC (density and antenna rules are not run), LVS with Magic and Netgen against `design/rakwa.sp` and the leaves' schematics, the LEF check and the trim bench on the extracted whole block at tt, ss and ff. `signoff run signoff/core.toml` does the same for the core alone. `signoff/rakwa.toml` simulates every leaf from its own extraction, which needs each leaf to match its schematic.

The planted layout faults are `tests/faults/ap_inn_long_route.patch`, which routes ap_inn out along the channel on Metal2 and back (about 300 um), and must fail the whole block's gain error row, and `tests/faults/r1_end_open.patch`, which leaves R1's far end open, and must fail the core's LVS.
