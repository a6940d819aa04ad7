Rakwa op-amp open-loop testbench

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ibias bias 0 dc 5u
rbias bias 0 5meg
cbias bias 0 50f

* INPUT COMMON MODE
vcm cm 0 dc 0.35 ac 1
vref ref 0 dc 0.35

* DC SERVO
* The servo drives inn through a buffer, so gate leakage cannot build an
* offset across the 1 Gohm resistor.
rservo out servo 1g
cservo servo ref 1
eservo inn 0 servo 0 1

* en high, the op-amp running
xdut cm inn out bias vdd vdd 0 opamp

* SUMMER LOAD
cload out 0 2p
rload out ref 100k
rfeedback out ref 100k

* PIN WIRE LOADS, as the summer places them
cw_amp_inp cm 0 3f
cw_amp_inn inn 0 6f
cw_out out 0 15f
cw_amp_bias bias 0 3f

.control
* A failed operating point leaves offset at 1 V.
let offset = 1
op
let offset = v(out) - v(inn)
if abs(offset) > 1m
  echo "error: operating point failed"
  quit 1
end
let supply_ua = -1e6 * i(vdd)
let bias_v = v(bias)
echo "supply_ua = $&supply_ua"
* A missing bias or a collapsed stage still converges, so the current is held too.
if (supply_ua < 30) | (supply_ua > 100)
  echo "error: supply current $&supply_ua uA is outside the bias point"
  quit 1
end
echo "bias_v = $&bias_v"

* TAIL MARGIN AT 0.41 V INPUT
alter vcm dc=0.41
let offset = 1
op
let offset = v(out) - v(inn)
if abs(offset) > 1m
  echo "error: operating point at 0.41 V failed"
  quit 1
end
let tail_margin_mv = 1e3 * (@n.xdut.xmtail.nsg13_lv_pmos[vds] - @n.xdut.xmtail.nsg13_lv_pmos[vdss])
echo "tail_margin_mv = $&tail_margin_mv"
alter vcm dc=0.35

* OPEN LOOP, SUMMER LOAD
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
let a0_db = -1
let ugf_hz = -1
let f_third_hz = -1
let phase_third_deg = 1000
meas ac a0_db find gain at=10
meas ac ugf_hz when gain=0
meas ac f_third_hz when gain=9.5424
if (a0_db < 0) | (ugf_hz < 0) | (f_third_hz < 0)
  echo "error: measure failed"
  quit 1
end
meas ac phase_third_deg find phase at=$&f_third_hz
if phase_third_deg > 999
  echo "error: measure failed"
  quit 1
end
let gbw_mhz = ugf_hz / 1e6
let pm_third_deg = 180 + phase_third_deg
echo "gbw_mhz = $&gbw_mhz"
echo "pm_third_deg = $&pm_third_deg"

* OPEN LOOP, LIGHT LOAD
* Phase margin for a feedback factor of 1/2 into 0.3 pF and 50 kohm.
alter cload 0.3p
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
let f_half_hz = -1
let phase_half_deg = 1000
meas ac f_half_hz when gain=6.0206
if f_half_hz < 0
  echo "error: measure failed"
  quit 1
end
meas ac phase_half_deg find phase at=$&f_half_hz
if phase_half_deg > 999
  echo "error: measure failed"
  quit 1
end
let pm_half_deg = 180 + phase_half_deg
echo "pm_half_deg = $&pm_half_deg"
quit 0
.endc

.end
