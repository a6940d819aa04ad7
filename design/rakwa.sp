.subckt rakwa in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd vss
* Drawn in layout/rakwa.py, so it holds no ideal element. The top level's estimated
* wire loads are in design/top_wires.sp, which only the benches of the leaves include.
xside in_i in_q ap_in buf_in side vdd vss side_select
xbias ibias bias_ap bias_buf bias_sum en vdd vss bias_tree
xcore ap_in ap_inn ap_out buf_inn buf_out vcm trim0 trim1 trim2 trim3 trim4 bias_ap bias_buf en vdd vss core
xfb ap_in buf_in ap_inn ap_out buf_inn buf_out vss feedback
xsum ap_out buf_out vcm out out bias_sum en vdd vss summer
.ends rakwa
