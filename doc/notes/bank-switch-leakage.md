# Off-switch leakage in the C1 bank at fast and hot corners

An off bit leaves its bottom plate on the drain of an sg13_lv_nmos switch. At ff and 85 C the leakage of the off switches shows at the C1 node as a loss. The table is Re Y / Im Y at 1 MHz from a scratch AC bench of the bank alone (schematic, not committed):

| Condition | Code 0 | Code 13 | Code 28 | Code 31 |
|---|---|---|---|---|
| ff, 85 C | 16.8 mrad | 7.8 mrad | 1.19 mrad | 0.16 mrad |
| tt, 85 C | 2.49 mrad | 1.26 mrad | 0.35 mrad | 0.21 mrad |
| tt and ss at 27 C, ss at -40 and 85 C | at most 0.31 mrad | | | |

- Cause: the unit switch is the shortest and narrowest sg13_lv_nmos, which is already the lowest-leakage choice in that device. Longer or narrower devices leak more.
- Status: not fixed. The ff corner picks code 28, where the loss is 1.19 mrad, and the trim bench in `signoff run` gives 43.2 dB there at 85 C. A fast and hot chip that needed a low code would see more loss. No run here has produced that case, and the crossing runs that could are still pending. A scratch bank with sg13_hv_nmos switches (W 1 um, L 0.45 um) held every case that was run under 0.72 mrad, at the cost of a new fixed part.
