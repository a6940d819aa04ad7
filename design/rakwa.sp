.subckt rakwa in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd vss
xside in_i in_q ap_in buf_in side vdd vss side_select
xbias ibias bias_ap bias_buf bias_sum en vdd vss bias_tree
xcore ap_in ap_inn ap_out buf_inn buf_out vcm trim0 trim1 trim2 trim3 trim4 bias_ap bias_buf en vdd vss core
xfb ap_in buf_in ap_inn ap_out buf_inn buf_out vss feedback
xsum ap_out buf_out vcm out bias_sum en vdd vss summer

* WIRE LOADS
cw_bias_ap bias_ap vss 5f
cw_bias_buf bias_buf vss 5f
cw_bias_sum bias_sum vss 10f
cw_vcm vcm vss 10f
.ends rakwa
