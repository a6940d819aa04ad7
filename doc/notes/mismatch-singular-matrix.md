# Mismatch runs stalled on a singular matrix

With the kit's mismatch sections (res_typ_mismatch and friends), 11 of 30 trim runs failed on the first cut. Every operating point of those samples went through "singular matrix" and dynamic gmin stepping, with thousands of r3_cmc "vmax" warnings from the rppd units, and a run took up to 234 s instead of about 30 s.

- Cause: not pinned down. ngspice names the rppd units' nodes (for example xdut.xfb.rb3 and the internal node of xri2) as singular, and only the mismatch sections of the resistor models show it. The bank's off bottom plates are also held only by junctions at DC.
- Fix: every simulation runs with `rshunt=1e12` in `[spice] options`, which ties each node to ground through 1 Tohm. At the 100 kohm level of these networks that is a change below 1e-7 of any signal. The same sample then converges with no warning in 1.7 s for two codes.
- The measurement package still refuses any log that has a singular matrix line, so a sample that needs gmin stepping fails rather than passing quietly.
