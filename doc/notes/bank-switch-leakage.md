# Off-switch leakage in the C1 bank

Each off bit of the first bank left its bottom plate on the drain of one sg13_lv_nmos switch, with the gate and source at vss. The floating plate then sat near vss, where the channel conducts in weak inversion at zero drain voltage. Every off switch put its channel conductance (about 7 nS at ff and 85 C) on C1, so the loss grew with the number of off units. At the crossing of fast MOS with wcs passives, 1.08 V and 85 C, the trim picks code 3 and 28 units are off. There the gain error moved from +0.25 % at 27 C to -0.77 % at 85 C, and mismatch would have taken it past the 1 % limit.

- Cause: sg13_lv_nmos has no low-leakage option, and longer or narrower devices leak more. A scratch sweep (not committed) gave the product of on-resistance at ss, -40 C and 1.08 V with off conductance at ff and 85 C as 1.1e-5 to 1.4e-5 for minimum length, 4e-4 at 1 um, and 6e-5 to 1.2e-4 for sg13_lv_pmos.
- Fix: each unit switch is now two sg13_lv_nmos of 0.6/0.13 um in series, with an sg13_lv_pmos of 0.3/0.13 um that pulls the middle node to vdd while the bit is off. The device at the bottom plate then has vdd on one side and leaks only until the floating plate has risen enough to cut it off. The pair has the on-resistance of the old 0.3 um device (3.1 kohm at ss), the cell stays all sg13_lv, and the trim pins drive it directly.

## Loss and on-resistance cost

The bank deck (`benches/cap_bank.sp`, bank alone on its schematic, top at 0.35 V) splits the loss angle Re Y / Im Y at 1 MHz into a leakage part, which falls as 1/f, and an on-resistance part, which rises as f, from runs at 0.5 and 2 MHz. Figures are in mrad, from `make corners` (tt, ss, ff) and `make crossings` (doc/results). The first bank's figures come from the same deck run on a scratch copy of that bank.

| Corner | Part | Code 0 | Code 13 | Code 28 | Code 31 |
|---|---|---|---|---|---|
| ff, 85 C, 1.32 V, first bank | leakage | 16.75 | 7.70 | 1.04 | 0.006 |
| ff, 85 C, 1.32 V | leakage | 0.052 | 0.027 | 0.008 | 0.006 |
| ff_wcs (ff MOS, wcs passives), 85 C, 1.08 V, first bank | leakage | 13.88 | 6.37 | 0.86 | 0.005 |
| ff_wcs (ff MOS, wcs passives), 85 C, 1.08 V | leakage | 0.042 | 0.022 | 0.007 | 0.005 |
| ss, -40 C, 1.08 V, first bank | on-resistance | 0.000 | 0.143 | 0.248 | 0.264 |
| ss, -40 C, 1.08 V | on-resistance | 0.000 | 0.145 | 0.249 | 0.265 |
| ss_hot (ss MOS), 85 C, 1.08 V | on-resistance | 0.000 | 0.168 | 0.289 | 0.307 |

A loss angle of d costs about d of all-pass gain at x = 1 and no phase to first order, so 0.31 mrad is 0.031 % of gain. Each unit now has its own bottom-plate node and switch, drawn under its plate, so the drawn bank's bottom nodes carry 1.9 fF each and its step is within 1.2 % of the schematic's (30.4 against 30.8 fF at tt). A bus joining the spread units of a bit had put up to 120 fF on a bottom node, which sits in series with the bit's units and shrank the span.

## At the crossing

The trim bench at ff_wcs (`make crossings`, extracted core) picks code 2 and gives a gain error of +0.38 % at 27 C and +0.41 % at 85 C, with 44.9 dB of image rejection at 85 C. Before the repair the gain error moved by 1.0 % between the same two temperatures, and now it moves by 0.02 %. What is left at 85 C is the R1C1 drift of the code set at 27 C (89.36 degrees), not leakage.
