.subckt core in_i ap_inn ap_out buf_inn buf_out vcm trim0 trim1 trim2 trim3 trim4 bias_ap bias_buf en vdd vss
* Drawn in layout/core.py. It carries no wire loads, because LVS refuses them and the
* extraction gives the real ones.

* OP-AMPS, identical and side by side
xap ap_inp ap_inn ap_out bias_ap en vdd vss opamp
xbuf vcm buf_inn buf_out bias_buf en vdd vss opamp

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

.ends core
