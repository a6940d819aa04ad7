# Cn at ap_inn is much smaller than the op-amp's input capacitance

The first cut sized the extra part of Ca for a Cn of 100 fF. The trim bench (schematic, tt, with an earlier draft of the op-amp) then gave a gain error of +0.94 % and 46 dB of image rejection.

- Cause: the op-amp shows 0.38 pF at its inverting input when the other input is held, but in the all-pass both inputs and the tail follow V+. The gate-to-source and gate-to-bulk capacitance of the input pair is bootstrapped and draws almost no signal current. What is left is the rppd ends, the gate-drain capacitance and wiring.
- First fix: the extra part of Ca was found by a scan of the trim bench's gain error (schematic, tt, 27 C) over the MIM size (2, 5, 6, 7, 8, 10, 14, 18 and 22 um squares). A 5 um square (39 fF) gave +0.016 % at tt on the figure of that time.
- Consequence: leaving Cn out of Ca (the planted fault ca_without_cn) costs only 0.3 to 1.1 % of gain in the fault runs of `signoff run` (extracted core). The trim still reaches 44.3 dB at worst (ff), so the fault does not fail irr_trimmed as planned. It does fail ratio_flatness at ff and 85 C (0.160 dB against 0.15 dB). The miss is listed in `signoff/pending`.

## Sized again on the extracted core

Two things moved Cn after the first sizing. The gain figure now comes from the whole paths (`doc/notes/gain-from-whole-paths.md`), which showed the first size 0.18 % short, and the drawn core's wiring on ap_inn is known from its extraction (37 fF in all, of which about 11 fF goes to nodes that do not follow V+). A scan of the Cn part over 5, 5.5, 6, 6.5 and 7 um squares gave gain errors of -0.127, -0.016, +0.144, +0.269 and +0.401 % (trim bench, extracted core, tt, 27 C). The part is now a 5.5 um square (47 fF) in both networks.
