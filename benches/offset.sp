Rakwa output offset at the typical code 13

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

* EN HIGH, SIDE LOW
ven en_src 0 dc {vdd}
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
* A failed operating point leaves the output or a virtual ground far from vcm. The
* virtual grounds may sit a few mV apart under mismatch, so they are held to 20 mV.
op
let output_v = v(out)
let common_v = v(vcm)
let allpass_v = v(xdut.ap_inn) - v(in_i)
let buffer_v = v(xdut.buf_inn) - v(vcm)
let summer_v = v(xdut.xsum.sum_inn) - v(vcm)
if abs(output_v - common_v) > 0.1
  echo "error: operating point failed, the output sits at $&output_v V"
  quit 1
end
if (abs(allpass_v) > 0.02) | (abs(buffer_v) > 0.02) | (abs(summer_v) > 0.02)
  echo "error: operating point failed, virtual grounds off by $&allpass_v $&buffer_v $&summer_v V"
  quit 1
end
let idd_ua = -1e6 * i(vdd)
if (idd_ua < 100) | (idd_ua > 330)
  echo "error: operating point failed, supply current $&idd_ua uA"
  quit 1
end
let offset_mv = 1e3 * (output_v - common_v)
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
quit 0
.endc

.end
