.subckt side_select in_i in_q ap_in buf_in side sideb vss

* ROUTES
* Every route has one switch of the same size, so both paths see the same on-resistance.
* At ss, -40 C and 1.08 V the threshold is about 0.56 V against 0.65 V of gate drive at
* 0.43 V, so the width is set for at most 100 ohm there. Drains face the pins.
xmstraight_i in_i sideb ap_in vss sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u  ; side low, I to the all-pass
xmstraight_q in_q sideb buf_in vss sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u  ; side low, Q to the buffer
xmcross_i in_i side buf_in vss sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u  ; side high, I to the buffer
xmcross_q in_q side ap_in vss sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u  ; side high, Q to the all-pass

.ends side_select
