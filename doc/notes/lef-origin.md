# LEF abstract off its block

The first LEF check of the whole block failed on every signal pin ("PIN en is off its net's Metal4") and on the size ("a gate or inner wire lies outside SIZE"), with DRC and LVS clean.

- Cause: the top cell was drawn in the core's own coordinates, so the block's lower left sat at (-42.3, -11.35) um. The LEF writer moved every pin and obstruction by that offset to put the block at the origin, but the GDS kept its own coordinates, and the check reads both in the GDS's frame.
- Fix: `layout/rakwa.py` moves the whole top cell so that its lower left is at the origin, and `layout/lef.py` writes coordinates as they are and refuses a cell whose lower left is elsewhere. The LEF check then passed on all three items (`signoff run signoff/macro.toml`).
