# Gain mismatch taken from the whole paths

The trim bench took its gain figure from ap_out over V_I against buf_out over V_Q. The summer's two input resistors weight the paths at the output, so they were never seen: with the buffer-side input 1.2 % high the figure still read 0.02 %.

- Fix: `gain_error_pct` is now |out/V_I| over |out/V_Q| minus one, from the same two AC runs that give the image rejection. The mismatch run therefore includes the summer resistors. A measurement test with unequal summer weights in both orders checks it.
- The flatness row still compares ap/V_I with buf/V_Q, because it judges the shifter's path ratio over frequency.

## What the new figure showed

At tt the old figure read +0.02 % and the new one reads -0.16 % (trim bench, schematic, code 13). The 0.18 % is not in the summer resistors. The output's 100 kohm load returns to vcm, whose 100 ohm source then carries 1.0e-3 of the output, and the buffer amplifies that at its noise gain of two. Both paths see this loop as the same factor at the output, but the old figure compared an all-pass output without it against a buffer output with it. A scratch AC run at tt gave 2.06e-3 of ap_out at buf_out with only V_I driven.

- Consequence: the Cn part of Ca had been sized by a scan of the old figure, so it is 0.18 % short. It is sized again with the core's extraction (`doc/notes/cn-in-circuit.md`). The recorded mismatch run was made with the old figure and is run again.
