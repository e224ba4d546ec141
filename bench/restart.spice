restart bench of lpf4
* ------------------------------------------------------------------------------
* restart.spice : bias restart after a supply interruption
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply cycle, front end and ADC load
* ------------------------------------------------------------------------------
* A start from 0 V, 150 us at the operating point (the start-up settles
* within 72 us at every point run), a 10 us fall, toff at 0 V and a 10 us ramp
* back. The load's VDD/2 follows the supply.
.param toff  = 40u
.param tfall = 150u
.param tback = {tfall + 20u + toff}
vsup   vsrc   0      pwl(0 0 10u {vdd} {tfall} {vdd} {tfall + 10u} 0 {tfall + 10u + toff} 0 {tback} {vdd})
rsup   vsrc   vdd    1
vhalf  half   0      pwl(0 0 10u {vdd/2} {tfall} {vdd/2} {tfall + 10u} 0 {tfall + 10u + toff} 0 {tback} {vdd/2})
isig   vcm    srcn   dc 0
.include bench/fixture.spice

* ------------------------------------------------------------------------------
* Working-point reference
* ------------------------------------------------------------------------------
vref   vref   0      {vdd}
xref   vref   0      rvbn   rvbnc  rvbp   rvbpc  rvgg   rvba   bias_cgm

.csparam restart_fall = {tfall}
.csparam restart_at = {tback}
.csparam restart_end = {tback + 150u}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The bias currents are the drops on the constant-gm resistor (ns) and the
* class-A resistor (sa), as in the startup bench, against a second bias_cgm
* on a steady supply of its own. settle_us counts from the end of the ramp
* back to the last moment either is over 1% off; a bias that has not come
* back within 1% by the end gives 1000 us. supply_pct compares the supply
* current 130 to 150 us after the return with the current 10 to 30 us before
* the fall.
.options method=gear
.control
save v(xdut.xbias.ns) v(xdut.xbias.sa) i(vsup) v(xref.ns) v(xref.sa)

* working point
op
let gm_point = v(xref.ns)
let class_point = v(xref.sa)
set gm_point = $&gm_point
set class_point = $&class_point

* start, interruption and return
let stop = restart_end
tran 0.1u $&stop 0 0.1u uic
let after = time ge restart_at
let gm_error = abs(v(xdut.xbias.ns) / $gm_point - 1)
let class_error = abs(v(xdut.xbias.sa) / $class_point - 1)
let gm_last = vecmax(after * (gm_error gt 0.01) * time)
let class_last = vecmax(after * (class_error gt 0.01) * time)
let last = gm_last
if class_last > last
  let last = class_last
end
let settle = (last - restart_at) * 1e6
if last < restart_at
  let settle = 0
end

let from = restart_at + 130u
let to = restart_at + 150u
let before_from = restart_fall - 30u
let before_to = restart_fall - 10u
meas tran gm_final avg v(xdut.xbias.ns) from=$&from to=$&to
meas tran class_final avg v(xdut.xbias.sa) from=$&from to=$&to
meas tran idle_before avg i(vsup) from=$&before_from to=$&before_to
meas tran idle_after avg i(vsup) from=$&from to=$&to
let gm_final_pct = abs(gm_final / $gm_point - 1) * 100
let class_final_pct = abs(class_final / $class_point - 1) * 100
if (gm_final_pct > 1) | (class_final_pct > 1) | ($gm_point < 0.02) | ($class_point < 0.05)
  let settle = 1000
end
let idd_before = -idle_before * 1e6
let idd_after = -idle_after * 1e6
let supply_pct = abs(idle_after / idle_before - 1) * 100

echo "settle_us = $&settle"
echo "supply_pct = $&supply_pct"
echo "idd_before_ua = $&idd_before"
echo "idd_after_ua = $&idd_after"
echo "gm_final_pct = $&gm_final_pct"
echo "class_final_pct = $&class_final_pct"
.endc
.end
