* Rakwa loop gain of each op-amp in place, by Tian's method

* Each loop is broken at its op-amp output by a probe pair: vprobe_* (series,
* positive side on the network) and iprobe_* (into the op-amp side). With the
* voltage run, Tv = -v(x)/v(y). With the current run, Ti = (1 - i)/i, i being
* the probe current from the op-amp side to the network. The loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2).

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

* INPUTS
vcm vcm_src 0 dc 0.35
rvcm vcm_src vcm 100
vsi si 0 dc 0.35
rsi si in_i 1k
vsq sq 0 dc 0.35
rsq sq in_q 1k

* TRIM AT THE TYPICAL CODE 13
vtrim0 trim0 0 dc {vdd}
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc {vdd}
vtrim3 trim3 0 dc {vdd}
vtrim4 trim4 0 dc 0

* EN HIGH, SIDE LOW
ven en 0 dc {vdd}
vside side 0 dc 0

* THE CIRCUIT, AS IN THE TOP LEVEL
* Each loop is opened at a leaf's port: the core's op-amp outputs, and the summer's
* amplifier output, which the top cell joins to out by one wire.
xctl en side trim0 trim1 trim2 trim3 trim4 enable enable_b side_hi side_lo bit0 bit1 bit2 bit3 bit4 vdd 0 control
xside in_i in_q ap_in buf_in side_hi side_lo 0 side_select
xbias ibias bias_ap bias_buf bias_sum enable enable_b 0 bias_tree
xcore ap_in ap_inn ap_amp buf_inn buf_amp vcm bit0 bit1 bit2 bit3 bit4 bias_ap bias_buf enable vdd 0 core
xfb ap_in buf_in ap_inn ap_out buf_inn buf_out 0 feedback
xsum ap_out buf_out vcm out sum_amp bias_sum enable vdd 0 summer
.include ../design/top_wires.sp
xwires ap_in buf_in ap_inn ap_out buf_inn buf_out bias_ap bias_buf bias_sum enable enable_b side_hi side_lo
+ bit0 bit1 bit2 bit3 bit4 vcm out 0 top_wires

* PROBES AT THE THREE AMPLIFIER OUTPUTS
vprobe_ap ap_out ap_amp dc 0 ac 0
iprobe_ap 0 ap_amp dc 0 ac 0
vprobe_buf buf_out buf_amp dc 0 ac 0
iprobe_buf 0 buf_amp dc 0 ac 0
vprobe_sum out sum_amp dc 0 ac 0
iprobe_sum 0 sum_amp dc 0 ac 0

* NEXT STAGE
* The load is a parameter for the sweep of make load-sweep.
.param cload = 2p
cload out 0 {cload}
rload out vcm 100k

.control
op
if ( abs(v(out) - 0.35) > 0.1 )
  echo "error: the output sits at $&v(out) V, far from the common mode"
  quit 1
end

* ALL-PASS LOOP
alter vprobe_ap ac = 1
ac dec 40 100k 1g
alter vprobe_ap ac = 0
alter iprobe_ap ac = 1
ac dec 40 100k 1g
alter iprobe_ap ac = 0
let tv = -ac1.v(ap_amp)/ac1.v(ap_out)
let ip = -i(vprobe_ap)
let ti = (1 - ip)/ip
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_deg = 180/pi*cph((tv*ti - 1)/(tv + ti + 2))
meas ac crossover_ap when gain_db=0 fall=1
meas ac lag_ap find gain_deg at=crossover_ap
let pm_allpass_deg = 180 + lag_ap
echo "pm_allpass_deg = $&pm_allpass_deg"
let crossover_allpass_mhz = crossover_ap/1e6
echo "crossover_allpass_mhz = $&crossover_allpass_mhz"

* BUFFER LOOP
alter vprobe_buf ac = 1
ac dec 40 100k 1g
alter vprobe_buf ac = 0
alter iprobe_buf ac = 1
ac dec 40 100k 1g
alter iprobe_buf ac = 0
let tv = -ac3.v(buf_amp)/ac3.v(buf_out)
let ip = -i(vprobe_buf)
let ti = (1 - ip)/ip
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_deg = 180/pi*cph((tv*ti - 1)/(tv + ti + 2))
meas ac crossover_buf when gain_db=0 fall=1
meas ac lag_buf find gain_deg at=crossover_buf
let pm_buffer_deg = 180 + lag_buf
echo "pm_buffer_deg = $&pm_buffer_deg"
let crossover_buffer_mhz = crossover_buf/1e6
echo "crossover_buffer_mhz = $&crossover_buffer_mhz"

* SUMMER LOOP
alter vprobe_sum ac = 1
ac dec 40 100k 1g
alter vprobe_sum ac = 0
alter iprobe_sum ac = 1
ac dec 40 100k 1g
alter iprobe_sum ac = 0
let tv = -ac5.v(sum_amp)/ac5.v(out)
let ip = -i(vprobe_sum)
let ti = (1 - ip)/ip
let gain_db = db((tv*ti - 1)/(tv + ti + 2))
let gain_deg = 180/pi*cph((tv*ti - 1)/(tv + ti + 2))
meas ac crossover_sum when gain_db=0 fall=1
meas ac lag_sum find gain_deg at=crossover_sum
let pm_summer_deg = 180 + lag_sum
echo "pm_summer_deg = $&pm_summer_deg"
let crossover_summer_mhz = crossover_sum/1e6
echo "crossover_summer_mhz = $&crossover_summer_mhz"

.endc
.end
