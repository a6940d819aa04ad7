.subckt rakwa in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd vss
* Drawn in layout/rakwa.py, so it holds no ideal element. The top level's estimated
* wire loads are in design/top_wires.sp, which only the benches of the leaves include.
* Only the control leaf sees the CMOS pins. Every other block gets rail levels from it.
xctl en side trim0 trim1 trim2 trim3 trim4 enable enable_b side_hi side_lo bit0 bit1 bit2 bit3 bit4 vdd vss control
xside in_i in_q ap_in buf_in side_hi side_lo vss side_select
xbias ibias bias_ap bias_buf bias_sum enable enable_b vss bias_tree
xcore ap_in ap_inn ap_out buf_inn buf_out vcm bit0 bit1 bit2 bit3 bit4 bias_ap bias_buf enable vdd vss core
xfb ap_in buf_in ap_inn ap_out buf_inn buf_out vss feedback
xsum ap_out buf_out vcm out out bias_sum enable vdd vss summer
.ends rakwa
