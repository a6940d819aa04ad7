.subckt core in_i ap_inn ap_out buf_inn buf_out vcm trim0 trim1 trim2 trim3 trim4 bias_ap bias_buf vdd vss

* OP-AMPS, identical and side by side
xap ap_inp ap_inn ap_out bias_ap vdd vss opamp
xbuf vcm buf_inn buf_out bias_buf vdd vss opamp

* R1, 8 x 10 kohm
* rppd for drift (170 ppm/K), the same units as the 100 kohm networks
xr1_1 in_i r1_1 vss rppd w=1u l=38.65u b=0
xr1_2 r1_1 r1_2 vss rppd w=1u l=38.65u b=0
xr1_3 r1_2 r1_3 vss rppd w=1u l=38.65u b=0
xr1_4 r1_3 r1_4 vss rppd w=1u l=38.65u b=0
xr1_5 r1_4 r1_5 vss rppd w=1u l=38.65u b=0
xr1_6 r1_5 r1_6 vss rppd w=1u l=38.65u b=0
xr1_7 r1_6 r1_7 vss rppd w=1u l=38.65u b=0
xr1_8 r1_7 ap_inp vss rppd w=1u l=38.65u b=0

* C1 BANK
xbank ap_inp trim0 trim1 trim2 trim3 trim4 vdd vss cap_bank

* WIRE LOADS
* Estimates for the schematic, with those of the op-amps and the bank at their
* pins. They come out when the core is drawn, because LVS refuses them and the
* extraction gives the real ones.
cw_in_i in_i vss 3f
cw_ap_inp ap_inp vss 18f
cw_ap_inn ap_inn vss 6f
cw_ap_out ap_out vss 10f
cw_bias_ap bias_ap vss 3f
cw_vcm vcm vss 3f
cw_buf_inn buf_inn vss 6f
cw_buf_out buf_out vss 10f
cw_bias_buf bias_buf vss 3f
cw_trim0 trim0 vss 2f
cw_trim1 trim1 vss 2f
cw_trim2 trim2 vss 2f
cw_trim3 trim3 vss 2f
cw_trim4 trim4 vss 2f
.ends core
