Rakwa side-select route resistance

* Every switch is measured at zero Vds: both pins and both internal nodes sit at the
* same level, the pins are driven one at a time with 1 V AC at 1 Hz, and meters
* hold ap_in and buf_in. The real part of a meter's current is the conductance of
* the route from the driven pin to that node.

* SUPPLY, EN AND SIDE PINS
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vside side_src 0 dc 0
rside side_src side 1k
vtrim trim 0 dc 0

* PINS AND METERS
vpin_i in_i 0 dc 0.27 ac 0
vpin_q in_q 0 dc 0.27 ac 0
vmeter_ap ap_in 0 dc 0.27
vmeter_buf buf_in 0 dc 0.27

* The control leaf drives the routes' gates, as in the top level.
xctl en side trim trim trim trim trim enable enable_b side_hi side_lo bit0 bit1 bit2 bit3 bit4 vdd 0 control
xdut in_i in_q ap_in buf_in side_hi side_lo 0 side_select

.control
* Vectors belong to the plot of each analysis, so running figures are kept as variables.
op
let supply = v(vdd)
set supply_v = "$&supply"
set ron_max = 0
set roff_min = 1e30
set settings = 0
foreach level 0.27 0.43
  alter vpin_i dc = $level
  alter vpin_q dc = $level
  alter vmeter_ap dc = $level
  alter vmeter_buf dc = $level
  foreach side 0 1
    if $side = 0
      alter vside dc = 0
    else
      alter vside dc = $supply_v
    end
    op
    * A wrong operating point would measure the wrong routes, so the gate levels are held.
    let sideb_v = v(side_lo)
    if ($side = 0) & (sideb_v < 0.9 * $supply_v)
      echo "error: side low leaves sideb at $&sideb_v V"
      quit 1
    end
    if ($side = 1) & (sideb_v > 0.1 * $supply_v)
      echo "error: side high leaves sideb at $&sideb_v V"
      quit 1
    end

    * I DRIVEN
    alter vpin_i ac = 1
    alter vpin_q ac = 0
    ac lin 1 1 1
    let g = real(i(vmeter_ap))
    set g_i_ap = "$&g"
    let g = real(i(vmeter_buf))
    set g_i_buf = "$&g"

    * Q DRIVEN
    alter vpin_i ac = 0
    alter vpin_q ac = 1
    ac lin 1 1 1
    let g = real(i(vmeter_ap))
    set g_q_ap = "$&g"
    let g = real(i(vmeter_buf))
    set g_q_buf = "$&g"
    alter vpin_q ac = 0

    * Side low routes I to the all-pass and Q to the buffer, side high crosses them.
    if $side = 0
      let g_on = vector(2)
      let g_on[0] = $g_i_ap
      let g_on[1] = $g_q_buf
      let g_off = vector(2)
      let g_off[0] = $g_i_buf
      let g_off[1] = $g_q_ap
    else
      let g_on = vector(2)
      let g_on[0] = $g_i_buf
      let g_on[1] = $g_q_ap
      let g_off = vector(2)
      let g_off[0] = $g_i_ap
      let g_off[1] = $g_q_buf
    end
    echo "side $side at $level V: on routes $g_i_ap $g_q_buf $g_i_buf $g_q_ap S (I to ap, Q to buf, I to buf, Q to ap)"
    let g_least = minimum(g_on)
    let r_on = 1e30
    if g_least > 0
      let r_on = 1 / g_least
    end
    if r_on > $ron_max
      set ron_max = "$&r_on"
    end
    let g_most = maximum(abs(g_off))
    if g_most > 0
      let r_off = 1 / g_most
      if r_off < $roff_min
        set roff_min = "$&r_off"
      end
    end
    let count = $settings + 1
    set settings = "$&count"
  end
end
if $settings < 4
  echo "error: only $settings of 4 settings ran"
  quit 1
end
let ron_ohm = $ron_max
let roff_mohm = $roff_min / 1e6
echo "ron_ohm = $&ron_ohm"
echo "roff_mohm = $&roff_mohm"
quit 0
.endc
.end
