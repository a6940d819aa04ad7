.subckt bias_tree ibias bias_ap bias_buf bias_sum en enb vss

* INPUT SWITCH AND PULL-DOWN
* With en low the pin is opened, so the bias generator drives an open pin and stops
* at its own rail, and the mirror gate line goes to vss.
XMsw ibias en mirror vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes 5 uA at ss, -40 C, 1.08 V with the pin below vdd - 0.2 V
XMoff mirror enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off leakage well under 0.1% of 5 uA at ff, 85 C

* INPUT DIODE
XMdiode mirror mirror vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.48 V at 5 uA, tt

* MIRROR OUTPUTS
XMap bias_ap mirror vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching
XMbuf bias_buf mirror vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching
XMsum bias_sum mirror vss vss sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, long L for rout and matching

.ends bias_tree
