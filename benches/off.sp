Rakwa supply current with en low

* SUPPLY
vdd vdd 0 dc {vdd}

* BIAS GENERATOR OF THE RECEIVER
* A kit PMOS mirror output on its own supply, as every bench of the IP feeds ibias
vgen gen_vdd 0 dc {vdd}
igen gen_vdd gen_n dc 5u
xgen_n gen_n gen_n 0 0 sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgen_sink gen_ref gen_n 0 0 sg13_lv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgen_ref gen_ref gen_ref gen_vdd gen_vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgen_out gen_out gen_ref gen_vdd gen_vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vgen_meter gen_out ibias dc 0
cibias ibias 0 0.2p

* INPUTS AT COMMON MODE
vcm vcm_src 0 dc 0.35
rvcm vcm_src vcm 100
vsi si 0 dc 0.35
rsi si in_i 1k
vsq sq 0 dc 0.35
rsq sq in_q 1k

* TRIM AT THE TYPICAL CODE 13
vtrim0 trim0_src 0 dc {vdd}
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc {vdd}
vtrim3 trim3_src 0 dc {vdd}
vtrim4 trim4_src 0 dc 0
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* EN FALLS AT 1 US, SIDE LOW
* The IP starts powered, so the off state is reached from the running one.
ven en_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vside side_src 0 dc 0
ren en_src en 1k
rside side_src side 1k

* DEVICE UNDER TEST
.include ../design/rakwa.sp
.include ../design/top_wires.sp
xdut in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd 0 rakwa
xwires xdut.ap_in xdut.buf_in xdut.ap_inn xdut.ap_out xdut.buf_inn xdut.buf_out xdut.bias_ap xdut.bias_buf xdut.bias_sum xdut.enable xdut.enable_b xdut.side_hi xdut.side_lo xdut.bit0 xdut.bit1 xdut.bit2 xdut.bit3 xdut.bit4 vcm out 0 top_wires

* NEXT STAGE ON THE OUTPUT
cload out 0 2p
rload out vcm 100k

.control
save vdd vdd#branch vgen_meter#branch ibias out vcm en

* Failed measures keep these values and stop the run below.
let idd_on = 0
let idd_early = 1
let idd_late = -1
let ibias_high = 1e3
let ibias_low = -1e3
let out_late = -1

tran 100n 60u
meas tran idd_on avg i(vdd) from=0.2u to=0.8u
meas tran idd_early avg i(vdd) from=40u to=50u
meas tran idd_late avg i(vdd) from=50u to=60u
meas tran ibias_high max v(ibias) from=0 to=60u
meas tran ibias_low min v(ibias) from=0 to=60u
meas tran out_late avg v(out) from=50u to=60u
let supply = v(vdd)
let supply_v = supply[length(supply) - 1]

* RUNNING STATE BEFORE EN FALLS
let idd_on_ua = -1e6 * idd_on
echo "idd_on_ua = $&idd_on_ua"
if idd_on_ua < 100
  echo "error: the IP was not running before en fell, $&idd_on_ua uA"
  quit 1
end

* BIAS PIN
* The generator must stop at its own rail once the pin is opened.
if (ibias_low < 0) | (ibias_high > supply_v + 0.1)
  echo "error: v(ibias) left 0 to vdd + 0.1 V, $&ibias_low to $&ibias_high V"
  quit 1
end
echo "ibias_high_v = $&ibias_high"

* SETTLED OFF CURRENT
let idd_off_na = -1e9 * idd_late
let drift_na = 1e9 * abs(idd_late - idd_early)
if drift_na > 0.1 * abs(idd_off_na) + 0.2
  echo "error: the off current has not settled, $&drift_na nA between the last two windows"
  quit 1
end
echo "idd_off_na = $&idd_off_na"
echo "out_off_v = $&out_late"
quit 0
.endc

.end
