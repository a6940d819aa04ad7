Rakwa supply current with the CMOS pins at mid-rail and with en left open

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

* TRIM AND SIDE
* At vdd/2 until 60 us, as a controller in reset may hold them, then driven to the
* typical code 13 with side low.
vtrim0 trim0_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u {vdd})
vtrim1 trim1_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u 0)
vtrim2 trim2_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u {vdd})
vtrim3 trim3_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u {vdd})
vtrim4 trim4_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u 0)
vside side_src 0 pwl(0 {vdd/2} 60u {vdd/2} 60.01u 0)
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rside side_src side 1k

* EN
* High until 10 us, low until 60 us, then held at vdd/2 for 1 us and let go. The
* switch stands for the controller's output turning off, and cen for its pin and trace.
ven en_src 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 60u 0 60.01u {vdd/2})
vrelease release 0 pwl(0 1 61u 1 61.01u 0)
sen en_src en release 0 driver
.model driver sw vt=0.5 vh=0.1 ron=1k roff=1e12
cen en 0 1p

* DEVICE UNDER TEST
.include ../design/rakwa.sp
.include ../design/top_wires.sp
xdut in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd 0 rakwa
xwires xdut.ap_in xdut.buf_in xdut.ap_inn xdut.ap_out xdut.buf_inn xdut.buf_out xdut.bias_ap xdut.bias_buf xdut.bias_sum xdut.enable xdut.enable_b xdut.side_hi xdut.side_lo xdut.bit0 xdut.bit1 xdut.bit2 xdut.bit3 xdut.bit4 vcm out 0 top_wires

* NEXT STAGE ON THE OUTPUT
cload out 0 2p
rload out vcm 100k

.control
save vdd vdd#branch vgen_meter#branch ibias en

* Failed measures keep these values and stop the run below.
let idd_on = 0
let gen_on = 0
let off_early = 1
let off_late = -1
let open_early = 1
let open_late = -1
let ibias_high = 1e3
let ibias_low = -1e3
let en_let_go = -1

tran 100n 161u
meas tran idd_on avg i(vdd) from=5u to=10u
meas tran gen_on avg i(vgen_meter) from=5u to=10u
meas tran off_early avg i(vdd) from=40u to=50u
meas tran off_late avg i(vdd) from=50u to=60u
meas tran open_early avg i(vdd) from=141u to=151u
meas tran open_late avg i(vdd) from=151u to=161u
meas tran ibias_high max v(ibias) from=0 to=161u
meas tran ibias_low min v(ibias) from=0 to=161u
meas tran en_let_go when v(en)=0.1 fall=1 from=61u
let supply = v(vdd)
let supply_v = supply[length(supply) - 1]

* EN HIGH, THE OTHER PINS AT VDD/2
* The supply current counts the bias reference, as the specification's supply row does.
if gen_on < 1u
  echo "error: the bias reference was not measured, $&gen_on A into ibias"
  quit 1
end
let midrail_on_ua = 1e6 * (-idd_on + gen_on)
if midrail_on_ua < 100
  echo "error: the IP was not running with en high, $&midrail_on_ua uA"
  quit 1
end
echo "midrail_on_ua = $&midrail_on_ua"

* BIAS PIN
if (ibias_low < 0) | (ibias_high > supply_v + 0.1)
  echo "error: v(ibias) left 0 to vdd + 0.1 V, $&ibias_low to $&ibias_high V"
  quit 1
end

* EN LOW, THE OTHER PINS AT VDD/2
let midrail_off_na = -1e9 * off_late
let drift_na = 1e9 * abs(off_late - off_early)
if drift_na > 0.1 * abs(midrail_off_na) + 0.2
  echo "error: the off current with the pins at vdd/2 has not settled, $&drift_na nA between the last two windows"
  quit 1
end
echo "midrail_off_na = $&midrail_off_na"

* EN LET GO FROM VDD/2 AT 61 US
* The figure is the last 10 us before 100 us have passed.
if en_let_go < 61u
  echo "error: en did not fall below 0.1 V once let go"
  quit 1
end
let en_fall_us = 1e6 * (en_let_go - 61u)
echo "en_fall_us = $&en_fall_us"
let en_open_na = -1e9 * open_late
let drift_na = 1e9 * abs(open_late - open_early)
if drift_na > 0.1 * abs(en_open_na) + 0.2
  echo "error: the off current with en open has not settled, $&drift_na nA between the last two windows"
  quit 1
end
echo "en_open_na = $&en_open_na"
quit 0
.endc

.end
