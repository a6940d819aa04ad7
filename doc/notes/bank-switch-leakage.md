# Off-switch leakage in the C1 bank at fast and hot corners

An off bit leaves its bottom plate on the drain of an sg13_lv_nmos switch. At ff and 85 C the subthreshold leakage of the off switches shows at the C1 node as a loss (Re Y / Im Y, AC bench of the bank alone):

| Condition | Code 0 | Code 13 | Code 28 | Code 31 |
|---|---|---|---|---|
| ff, 85 C | 16.8 mrad | 7.8 mrad | 1.19 mrad | 0.16 mrad |
| tt, 85 C | 2.49 mrad | 1.26 mrad | 0.35 mrad | 0.21 mrad |
| tt and ss at 27 C, ss at -40 and 85 C | at most 0.31 mrad | | | |

- Cause: the unit switch is the shortest and narrowest sg13_lv_nmos, which is already the lowest-leakage choice in that device. Longer or narrower devices leak more.
- Status: the ff corner picks code 28, where the loss is 1.19 mrad, and the trim bench there gives 43.2 dB at 85 C. The loss only matters for a chip that is both fast and hot and needs a low code, which the corner spread does not produce. A scratch bank with sg13_hv_nmos switches (W 1 um, L 0.45 um) held every case under 0.72 mrad, at the cost of a new fixed part. It is kept as the fix should a mismatch or crossing run show the loss.
