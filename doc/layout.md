# Layout of the core

The drawn core is the all-pass op-amp, the buffer op-amp, R1 and the C1 bank with its switches. `layout/core.py` places the kit's PCells (SG13_dev) by coordinates, one at a time, and draws every wire as a straight segment. Each block has its own script (`layout/opamp.py`, `layout/bank.py`, `layout/r1.py`), which the core script calls, and `layout/draw.py` holds the few drawing helpers that they share. `make layout` writes `build/layout/core.gds`, which is never committed, and `make pex` extracts it with capacitance only.

![Core layout](layout.png)

The picture is made by `make layout-png` from `build/layout/core.gds`.

## Floorplan

The core is 150.6 by 160.9 um (24,222 um2).

| Block | Place (um, lower left) | Size (um) |
|---|---|---|
| all-pass op-amp | 4.0, 110.7 | 63.6 by 41.3 |
| buffer op-amp | 76.6, 110.7 | 63.6 by 41.3 |
| C1 bank with switches | 0, 0 | 75.7 by 102.7 |
| R1 | 81.7, 58.8 (turned 180 degrees) | 20.0 by 41.9 |

The two op-amps are the same cell, placed side by side in the same orientation, because the I/Q phase depends on their lag being equal. The vdd rail runs above them and the vss rail below them on Metal3. Channels of Metal4 tracks on either side of each op-amp carry its pins to the ports on the top edge. ap_inp joins the end of R1, the bank's top plates and the all-pass op-amp's + input on one short Metal3 run above the bank. in_i leaves on the east edge, and the trim pins are the bank's own pads on its south edge.

Each op-amp's power-down switch (xmpd, a 1/0.5 um PMOS) is placed in its supply area under the bias diode, in a tongue of the supply n-well. Its drain runs up into the diode's gate bar, its source reaches the diode's own source strip in Metal2, and its gate is the op-amp's en pin on the west edge, next to bias. The outermost track on the west of each op-amp takes en up past the vdd rail, where one Metal3 run joins the two, and the all-pass op-amp's track goes on to the single en port on the top edge.

## Matching

- Op-amp input pair: each device is 16 fingers of 8/1 um in two rows, common centroid (ABBAABBA over BAABBAAB), with a dummy at each row end tied to the tail.
- Op-amp mirror: the bottom devices (5/2 um, drawn as 4 fingers of 1.25 um) and the top devices (20/1 um, 4 fingers of 5 um) are each ABBA with dummies at the ends. The supply row (bias diode, tail and second-stage load, 5/2 um fingers) interleaves the tail about the diode, with a dummy at each end.
- R1: eight 10 kohm rppd units (1 by 38.65 um) in one row at a 1.84 um pitch, joined as a serpentine, with a dummy unit at each end whose two ends are tied to vss.
- C1 bank: all 77 MIM units (45 fixed, the odd unit, 31 switched) sit in one 9 by 9 array at 7.0 by 9.7 um, with a ring of 40 dummy units (both plates on vss). Bit 0 is the centre unit and every bit is point-symmetric about it. Three spare slots at row ends hold dummies, and one slot carries the top plates down to Metal3.
- Bank switches: each switched unit has its own switch (the series pair and its pull-up) under the lower left corner of its own plate, so each bottom-plate node is the plate and one via stack (1.9 fF extracted). Only the trim lines, vdd and vss run through the array, in a channel under each row, and none passes under another unit's plate.

Every dummy has all of its terminals on one net, so LVS drops it and the schematic needs no line for it.

## Checks

`signoff run signoff/core.toml` runs the kit's KLayout DRC (density and antenna rules are not run), LVS with Magic and Netgen against `design/core.sp` with the op-amp and bank schematics, and the trim bench on the extracted core at tt, ss and ff for the row core_phase_trimmed. The planted layout fault `tests/faults/r1_end_open.patch` stops the ap_inp wire at the bank's top pad, leaving R1's far end open, and LVS must fail on it.
