.subckt rakwa in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 out vdd vss
xbias ibias bias_ap bias_buf bias_sum vdd vss bias_tree
xcore in_i ap_inn ap_out buf_inn buf_out vcm trim0 trim1 trim2 trim3 trim4 bias_ap bias_buf vdd vss core
xfb in_i in_q ap_inn ap_out buf_inn buf_out vss feedback
xsum ap_out buf_out vcm out bias_sum vdd vss summer

* WIRE LOADS
cw_bias_ap bias_ap vss 5f
cw_bias_buf bias_buf vss 5f
cw_bias_sum bias_sum vss 10f
cw_vcm vcm vss 10f
.ends rakwa
