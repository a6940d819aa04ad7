# Cn at ap_inn is much smaller than the op-amp's input capacitance

The first cut sized the extra part of Ca for a Cn of 100 fF. The trim bench (schematic, tt, with an earlier draft of the op-amp) then gave a gain error of +0.94 % and 46 dB of image rejection.

- Cause: the op-amp shows 0.38 pF at its inverting input when the other input is held, but in the all-pass both inputs and the tail follow V+. The gate-to-source and gate-to-bulk capacitance of the input pair is bootstrapped and draws almost no signal current. What is left is the rppd ends, the gate-drain capacitance and wiring.
- Fix: the extra part of Ca was found by a scan of the trim bench's gain error (schematic, tt, 27 C) over the MIM size (2, 5, 6, 7, 8, 10, 14, 18 and 22 um squares). A 5 um square (39 fF) gives +0.016 % at tt. In `signoff run` the gain error is at most 0.36 % at ss and ff at 27 C, and 0.45 % at ff and 85 C.
- Consequence: leaving Cn out of Ca (the planted fault ca_without_cn) now costs only 0.2 to 1.0 % of gain in the fault runs of `signoff run` (schematic). The trim still reaches 44.7 dB at worst (ff), so the fault does not fail irr_trimmed as planned. It does fail ratio_flatness at ff (0.157 to 0.168 dB against 0.15 dB). The miss is listed in `signoff/pending`.
