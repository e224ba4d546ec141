startup bench of lpf4
* ------------------------------------------------------------------------------
* startup.spice : bias start-up, class-A bias and idle current of lpf4
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      pwl(0 0 10u {vdd})
rsup   vsrc   vdd    1
vhalf  half   0      pwl(0 0 10u {vdd/2})
isig   vcm    srcn   pwl(0 0 300u 0 301u 200n)
.include bench/fixture.spice

* ------------------------------------------------------------------------------
* Working-point reference
* ------------------------------------------------------------------------------
vref   vref   0      {vdd}
xref   vref   0      rvbn   rvbnc  rvbp   rvbpc  rvgg   rvba   bias_cgm

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The whole filter's operating point at ss_cold either fails or lands in a
* half-started state, so the working point is the operating point of a second
* bias_cgm (xref) on a steady supply of its own, solved while the filter's
* supply is still at 0 V. The ramp run judges the filter's own constant-gm
* current (drop on ns) and class-A current (drop on sa) against it. A bias
* that ends over 1% off, or a working point near zero, gives a settling time
* of 1000 us, so the startup row fails.
*
* settle_bus_us times the VBP bus the same way through the weak current of
* MS7, which is far more sensitive to VBP than a unit is.
.options method=gear
.control
save v(xdut.xbias.ns) v(xdut.xbias.sa) i(vsup) i(vmout)
save @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
save @m.xref.xms7.msky130_fd_pr__pfet_01v8[id] v(xref.ns) v(xref.sa)

* working point
op
let gm_point = v(xref.ns)
let class_point = v(xref.sa)
let bus_point = @m.xref.xms7.msky130_fd_pr__pfet_01v8[id]
set gm_point = $&gm_point
set class_point = $&class_point
set bus_point = $&bus_point
let gm_point_mv = gm_point * 1e3
let class_point_mv = class_point * 1e3
set gm_point_mv = $&gm_point_mv
set class_point_mv = $&class_point_mv

* start-up from 0 V
tran 0.1u 500u 0 0.1u uic
let gm_error = abs(v(xdut.xbias.ns) / $gm_point - 1)
let class_error = abs(v(xdut.xbias.sa) / $class_point - 1)
let bus_error = abs(@m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id] / $bus_point - 1)
let gm_last = vecmax((gm_error gt 0.01) * time)
let class_last = vecmax((class_error gt 0.01) * time)
let bus_last = vecmax((bus_error gt 0.01) * time)
let last = gm_last
if class_last > last
  let last = class_last
end
let settle = (last - 10u) * 1e6
let settle_bus_us = (bus_last - 10u) * 1e6
meas tran gm_final avg v(xdut.xbias.ns) from=280u to=300u
meas tran class_final avg v(xdut.xbias.sa) from=280u to=300u
let gm_final_error = abs(gm_final / $gm_point - 1)
let class_final_error = abs(class_final / $class_point - 1)
if (gm_final_error > 0.01) | (class_final_error > 0.01) | ($gm_point < 0.02) | ($class_point < 0.05)
  let settle = 1000
end
let gm_final_pct = gm_final_error * 100
let class_final_pct = class_final_error * 100

* class-A unit against its design value of 1 uA, read on the three units
* (MPI, cascoded by MPIC) that bias the input follower of in_stage
meas tran class_unit avg @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id] from=280u to=300u
let class_a_ratio = abs(class_unit) / 3u

* start-up branches once started (the pull-up chain returns through the sense MS3)
meas tran startup_kick avg @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id] from=280u to=300u
meas tran startup_class avg @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id] from=280u to=300u
let startup_na = (abs(startup_kick) + abs(startup_class)) * 1e9

* idle current after the common-mode loops, and the input step at IOUT
meas tran idle avg i(vsup) from=250u to=300u
meas tran out_before avg i(vmout) from=280u to=300u
meas tran out_after avg i(vmout) from=480u to=500u
let idd = -idle * 1e6
let step_out_na = (out_after - out_before) * 1e9

echo "settle_us = $&settle"
echo "gm_point_mv = $gm_point_mv"
echo "class_point_mv = $class_point_mv"
echo "settle_bus_us = $&settle_bus_us"
echo "gm_final_pct = $&gm_final_pct"
echo "class_final_pct = $&class_final_pct"
echo "class_a_ratio = $&class_a_ratio"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd"
echo "step_out_na = $&step_out_na"
.endc
.end
