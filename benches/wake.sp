Rakwa wake-up from power-down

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

* COMMON MODE AND TONES
* Wanted and image tones as the channel bench's first run, 80 mV peak on in_i
vcm vcm_src 0 dc 0.35
rvcm vcm_src vcm 100
vwi si mi sin(0 0.04 1meg 0 0 90)
vmi mi ci sin(0 0.04 1meg 0 0 90)
vci ci 0 dc 0.35
vwq sq mq sin(0 -0.04 1meg 0 0 0)
vmq mq cq sin(0 0.04 1meg 0 0 0)
vcq cq 0 dc 0.35
rsi si in_i 1k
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

* EN LOW FROM 1 TO 21 US, SIDE LOW
* The IP starts running and is powered down, so the off state that it wakes from is
* reached as in the receiver and no operating point has to find it. The code stays on
* its pins throughout.
ven en_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 21u 0 21.01u {vdd})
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
set wr_vecnames
set wr_singlescale
save out en vdd#branch ven#branch vtrim0#branch
* The whole-cycle amplitudes need a fine grid, so the step is held at 5 ns.
tran 5n 36u 0 5n

* PIN CURRENTS, EN AND TRIM0 DRIVEN HIGH
let en_pin = 0
let trim_pin = 1
meas tran en_pin avg i(ven) from=30u to=36u
meas tran trim_pin avg i(vtrim0) from=30u to=36u
let en_pin_ua = -1e6 * en_pin
let trim_pin_na = -1e9 * trim_pin
if en_pin_ua < 0.1
  echo "error: en draws $&en_pin_ua uA while driven high, so its pull-down is open"
  quit 1
end
if trim_pin > 0.5
  echo "error: the trim0 pin current was not measured"
  quit 1
end
echo "en_pin_ua = $&en_pin_ua"
echo "trim_pin_na = $&trim_pin_na"

* OFF STATE BEFORE EN RISES
let idd_before = 1
meas tran idd_before avg i(vdd) from=20u to=21u
let idd_before_na = -1e9 * idd_before
echo "idd_before_na = $&idd_before_na"
if idd_before_na > 1000
  echo "error: the IP is not off before en rises, $&idd_before_na nA"
  quit 1
end

let outv = v(out)
let env = v(en)
wrdata wake.txt outv env
quit 0
.endc

.end
