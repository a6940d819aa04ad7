Rakwa C1 bank admittance at codes 0, 13, 28 and 31

* The bank is measured alone, so the source at its top is the meter. Its DC
* level is the all-pass V+ common mode. The loss angle is Re Y / Im Y. Leakage
* of off switches makes a part that falls as 1/f and on-resistance a part that
* rises as f, so runs at 0.5 and 2 MHz split the two at 1 MHz.

* SUPPLY AND METER
vdd vdd 0 dc {vdd}
vtop top 0 dc 0.35 ac 1

* TRIM PINS, driven as the top level drives them
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim4 trim4_src 0 dc 0
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

xdut top trim0 trim1 trim2 trim3 trim4 vdd 0 cap_bank

.control
let two_pi = 2 * 3.14159265358979

* CODE 0
* A failed operating point becomes a transient one, so the pull-ups are checked
* to hold the off switches' middle nodes at vdd.
let middle = 0
op
let supply = v(vdd)
set supply = "$&supply"
let middle = v(xdut.middle4_1)
if middle < 0.9 * supply
  echo "error: operating point failed, middle node of an off unit at $&middle V"
  quit 1
end
ac lin 4 0.5meg 2meg
let y = -i(vtop) / v(top)
let angle = real(y) / imag(y)
let c_code0_pf = 1e12 * imag(y)[1] / (two_pi * 1e6)
let loss_code0_mrad = 1e3 * angle[1]
let leak_code0_mrad = 1e3 * (4 * angle[0] - angle[3]) / 7.5
let ron_code0_mrad = 1e3 * (4 * angle[3] - angle[0]) / 7.5
echo "c_code0_pf = $&c_code0_pf"
set c_code0 = "$&c_code0_pf"
echo "loss_code0_mrad = $&loss_code0_mrad"
echo "leak_code0_mrad = $&leak_code0_mrad"
echo "ron_code0_mrad = $&ron_code0_mrad"

* CODE 13
alter vtrim0 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
op
ac lin 4 0.5meg 2meg
let y = -i(vtop) / v(top)
let angle = real(y) / imag(y)
let c_code13_pf = 1e12 * imag(y)[1] / (two_pi * 1e6)
let loss_code13_mrad = 1e3 * angle[1]
let leak_code13_mrad = 1e3 * (4 * angle[0] - angle[3]) / 7.5
let ron_code13_mrad = 1e3 * (4 * angle[3] - angle[0]) / 7.5
echo "c_code13_pf = $&c_code13_pf"
set c_code13 = "$&c_code13_pf"
echo "loss_code13_mrad = $&loss_code13_mrad"
echo "leak_code13_mrad = $&leak_code13_mrad"
echo "ron_code13_mrad = $&ron_code13_mrad"

* CODE 28
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
alter vtrim4 dc = $supply
op
ac lin 4 0.5meg 2meg
let y = -i(vtop) / v(top)
let angle = real(y) / imag(y)
let c_code28_pf = 1e12 * imag(y)[1] / (two_pi * 1e6)
let loss_code28_mrad = 1e3 * angle[1]
let leak_code28_mrad = 1e3 * (4 * angle[0] - angle[3]) / 7.5
let ron_code28_mrad = 1e3 * (4 * angle[3] - angle[0]) / 7.5
echo "c_code28_pf = $&c_code28_pf"
set c_code28 = "$&c_code28_pf"
echo "loss_code28_mrad = $&loss_code28_mrad"
echo "leak_code28_mrad = $&leak_code28_mrad"
echo "ron_code28_mrad = $&ron_code28_mrad"

* CODE 31
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
op
let middle = v(xdut.middle4_1)
if middle > 0.1 * $supply
  echo "error: operating point failed, middle node of an on unit at $&middle V"
  quit 1
end
ac lin 4 0.5meg 2meg
let y = -i(vtop) / v(top)
let angle = real(y) / imag(y)
let c_code31_pf = 1e12 * imag(y)[1] / (two_pi * 1e6)
let loss_code31_mrad = 1e3 * angle[1]
let leak_code31_mrad = 1e3 * (4 * angle[0] - angle[3]) / 7.5
let ron_code31_mrad = 1e3 * (4 * angle[3] - angle[0]) / 7.5
echo "c_code31_pf = $&c_code31_pf"
set c_code31 = "$&c_code31_pf"
echo "loss_code31_mrad = $&loss_code31_mrad"
echo "leak_code31_mrad = $&leak_code31_mrad"
echo "ron_code31_mrad = $&ron_code31_mrad"

* STEP AND SPAN
let step_ff = 1e3 * ($c_code31 - $c_code0) / 31
let span_low = $c_code0 / $c_code13
let span_high = $c_code31 / $c_code13
echo "step_ff = $&step_ff"
echo "span_low = $&span_low"
echo "span_high = $&span_high"
quit 0
.endc

.end
