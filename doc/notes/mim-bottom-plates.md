# MIM bottom plates at the op-amp inverting inputs

The first feedback networks had the second pin of every MIM at ap_inn (Ca, Cb and the Cn part), and the buffer's at buf_inn. The second pin of a cap_cmim is its Metal5 bottom plate, which carries about 7 aF/um2 of area and 27 aF/um of fringe to the substrate. With the plate 0.6 um larger than the MIM on each side that is 1.37 fF for a 7.07 um unit and 0.94 fF for the 5 um Cn part, about 29 fF on ap_inn in all. ap_inn follows V+, so this capacitance draws signal current and adds to Cn (39 fF), which sets the all-pass gain. The review of the first landing reports scratch AC runs with it added, which moved the gain error by 0.15 to 0.36 %. We did not rerun them.

- Cause: the plate order was never chosen. The kit's cap_cmim model has no plate capacitance, so no schematic run could show it.
- Fix: every MIM of both networks now has its top plate on ap_inn or buf_inn and its bottom plate on the driven node (in_i, ap_out, in_q, buf_out), so the networks stay identical. The bottom-plate capacitance goes in as marked loads on those nodes (14.8 fF on each input, 13.7 fF on each output), where the 1 kohm sources and the op-amp outputs drive it. The summer's lead capacitor has its top plate on the summing node and a 3.3 fF load on out. The op-amp's Miller capacitor already had its bottom plate on out.
- The networks stay schematics, so these loads are estimates and not extracted. The trim bench at tt (schematic, `signoff sim`) gave 49.86 dB of image rejection before the change and 49.78 dB after it, in a run that also had the new bank switch.
- Cn is sized again from the core's extraction, which gives the op-amp input's share of ap_inn (`doc/notes/cn-in-circuit.md`).
