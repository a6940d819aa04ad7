Rakwa output noise at the typical code 13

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
vsi si 0 dc 0.35 ac 1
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

* LONE RESISTOR UNIT
* A silent resistor model would make every figure of this deck read low, so the datasheet
* holds this unit's noise to sqrt(4kTR). Its ideal current source is noiseless.
ira 0 ra dc 1u ac 1
xr ra 0 0 rppd w=1u l=38.65u b=0

.control
* KLU gives wrong .noise results.
option sparse
set wr_vecnames
set wr_singlescale

* OPERATING POINT
* A failed operating point leaves the output and virtual ground far from vcm.
op
let output_v = v(out)
let ground_v = v(xdut.ap_inn)
let input_v = v(in_i)
if abs(output_v - 0.35) > 0.1
  echo "error: operating point failed, the output sits at $&output_v V"
  quit 1
end
if abs(ground_v - input_v) > 0.02
  echo "error: operating point failed, the all-pass inputs are $&ground_v and $&input_v V"
  quit 1
end
let idd_ua = -1e6 * i(vdd)
echo "idd_ua = $&idd_ua"
let resistor_ohm = v(ra) / 1u
echo "resistor_ohm = $&resistor_ohm"

* OUTPUT NOISE, 0.5 TO 2 MHZ IN 25 KHZ STEPS
noise v(out) vsi lin 61 0.5meg 2meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
let noise_1mhz_nv = 1e9 * onoise_spectrum[20]
echo "noise_1mhz_nv = $&noise_1mhz_nv"
setplot noise2
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"

* RESISTOR UNIT NOISE
noise v(ra) ira lin 61 0.5meg 2meg
setplot noise3
wrdata noise_resistor.txt onoise_spectrum
let resistor_noise_nv = 1e9 * onoise_spectrum[20]
echo "resistor_noise_nv = $&resistor_noise_nv"
quit 0
.endc

.end
