# Op-amp fingers in the schematic and the layout

On the first extracted core the channel's output offset at tt rose from 0.11 mV (schematic) to 0.62 mV, with no mismatch in either run.

- Cause: the drawn op-amp splits the mirror's bottom devices into four 1.25 um fingers and its top devices into four 5 um fingers, while the schematic had one 5 um finger and two 10 um fingers. LVS passes, because it compares the summed widths, but the narrow fingers shift the self-cascode mirror's balance and so the op-amp's systematic offset. The two drawn op-amps then no longer matched the summer's op-amp, which is simulated from the schematic. A DC run showed ap_out and buf_out equal to within 2 uV between the drawn core and a schematic core with the layout's fingers.
- Fix: `design/opamp.sp` now has the layout's fingers (ng=4 on all four mirror devices, with junction areas to match), so every copy of the op-amp is the same circuit. The channel bench then gives 0.16 mV at tt on the schematic (`signoff sim --schematic`) and 0.15 mV on the extracted core (`make corners`).
