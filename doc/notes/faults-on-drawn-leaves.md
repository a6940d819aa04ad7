# Planted faults once their blocks are drawn

Three planted circuit faults patched only a schematic: ca_without_cn (design/feedback.sp), miller_cap_oversized (design/opamp.sp) and side_cross_gate (design/side_select.sp). With the networks, the summer and the side select drawn, every bench of `signoff/rakwa.toml` takes these blocks from their extracted layouts, so a schematic alone no longer reaches the simulation, and a schematic that the layout does not match stops the extraction.

- Fix: each fault is now the same slip in the drawing script and in the schematic, and is rebuilt with `make layout` before its rows run. ca_without_cn leaves the Cn part out of both networks' arrays. miller_cap_oversized draws the op-amp's Miller capacitor 27 by 54 um, so the core's and the summer's op-amps both carry it. side_cross_gate joins the cross routes' gate bar to sideb in place of side.
- Each patched copy was drawn and matched by LVS before the patches were committed (scratch configurations of the side select, the networks, the summer and `signoff/core.toml`).
- What each fault does to its rows is in the sign-off run's faults check.
- The control leaf's fault, trim_gate_without_en, was written the same way from the start: a Metal1 bar in `layout/control.py` and the matching change in `design/control.sp`. Its copy passed DRC and LVS in a scratch configuration of the control leaf before it was committed.
