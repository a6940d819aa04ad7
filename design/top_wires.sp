.subckt top_wires ap_in buf_in ap_inn ap_out buf_inn buf_out bias_ap bias_buf bias_sum enable enable_b side_hi side_lo bit0 bit1 bit2 bit3 bit4 vcm out vss
* Wires of the top cell between the leaves, for benches that take the leaves from their
* own extraction and the top from its schematic. Benches attach it to the top's nets
* by their full names (xdut.ap_inn). Each value is the net's capacitance in the whole
* extraction less that in the leaves' own (make pex, tt), lumped to vss.
cw_ap_in ap_in vss 21f  ; side select to the networks and round the core to its east port
cw_buf_in buf_in vss 2f
cw_ap_inn ap_inn vss 1f  ; straight up from the core into the networks
cw_ap_out ap_out vss 15f
cw_buf_inn buf_inn vss 1f
cw_buf_out buf_out vss 9f
cw_bias_ap bias_ap vss 6f
cw_bias_buf bias_buf vss 18f
cw_bias_sum bias_sum vss 34f
cw_enable enable vss 31f  ; control leaf up the west side to the bias tree, and the channel track
cw_enable_b enable_b vss 18f
cw_side_hi side_hi vss 8f
cw_side_lo side_lo vss 9f
cw_bit0 bit0 vss 3f  ; control leaf under the core to its trim ports
cw_bit1 bit1 vss 4f
cw_bit2 bit2 vss 5f
cw_bit3 bit3 vss 5f
cw_bit4 bit4 vss 5f
cw_vcm vcm vss 21f  ; from its pin to the leaves, behind 100 ohm of source in every bench
cw_out out vss 0.5f  ; the join of amp and out and the pin wire, a few um
.ends top_wires
