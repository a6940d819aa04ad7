.subckt bias_tree ibias bias_ap bias_buf bias_sum vdd vss
* vdd is not used by the NMOS mirrors. It stays on the port list so that every bias
* tree instance is wired the same way.

* INPUT DIODE
XMdiode ibias ibias vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.48 V at 5 uA, tt

* MIRROR OUTPUTS
XMap bias_ap ibias vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching
XMbuf bias_buf ibias vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching
XMsum bias_sum ibias vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching

* WIRE LOAD
Cwire_ibias ibias vss 20f $ wire load
Cwire_ap bias_ap vss 20f $ wire load
Cwire_buf bias_buf vss 20f $ wire load
Cwire_sum bias_sum vss 20f $ wire load
.ends bias_tree
