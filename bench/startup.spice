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
* Analysis
* ------------------------------------------------------------------------------
* The first run ramps the supply from 0 V in 10 us. The second starts from the
* solved operating point with the supply already up, and gives the working
* point that the ramp must reach. Its operating point may fall back to a
* transient one without a word, so the run log must show no "Transient op".
* Both biases are read as resistor drops: the constant-gm current on ns and
* the class-A current on sa. A bias that ends over 1% off the working point
* gets a settling time of 1000 us, which fails the startup row.
.options method=gear
.control
save v(xdut.xbias.ns) v(xdut.xbias.sa) i(vsup) i(vmout)
save @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms2.msky130_fd_pr__pfet_01v8[id]

* working point
let ramp = @vsup[pwl]
let supply = ramp[3]
let half = supply / 2
alter @vsup[pwl] = [ 0 $&supply 1 $&supply ]
alter @vhalf[pwl] = [ 0 $&half 1 $&half ]
alter @isig[pwl] = [ 0 0 1 0 ]
tran 0.1u 20u 0 0.1u
meas tran gm_point avg v(xdut.xbias.ns) from=15u to=20u
meas tran class_point avg v(xdut.xbias.sa) from=15u to=20u
meas tran idd_point avg i(vsup) from=15u to=20u
set gm_point = $&gm_point
set class_point = $&class_point
set idd_point = $&idd_point

* start-up from 0 V
alter @vsup[pwl] = [ 0 0 10u $&supply ]
alter @vhalf[pwl] = [ 0 0 10u $&half ]
alter @isig[pwl] = [ 0 0 300u 0 301u 200n ]
tran 0.1u 500u 0 0.1u uic
let gm_error = abs(v(xdut.xbias.ns) / $gm_point - 1)
let class_error = abs(v(xdut.xbias.sa) / $class_point - 1)
let gm_last = vecmax((gm_error gt 0.01) * time)
let class_last = vecmax((class_error gt 0.01) * time)
let last = gm_last
if class_last > gm_last
  let last = class_last
end
let settle = (last - 10u) * 1e6
meas tran gm_final avg v(xdut.xbias.ns) from=280u to=300u
meas tran class_final avg v(xdut.xbias.sa) from=280u to=300u
let gm_final_error = abs(gm_final / $gm_point - 1)
let class_final_error = abs(class_final / $class_point - 1)
if (gm_final_error > 0.01) | (class_final_error > 0.01)
  let settle = 1000
end
let gm_final_pct = gm_final_error * 100
let class_final_pct = class_final_error * 100

* class-A unit against its design value of 1 uA, read on the three units
* (MPI, cascoded by MPIC) that bias the input follower of in_stage
meas tran class_unit avg @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id] from=280u to=300u
let class_a_ratio = abs(class_unit) / 3u

* start-up branches once started
meas tran startup_kick avg @m.xdut.xbias.xms2.msky130_fd_pr__pfet_01v8[id] from=280u to=300u
meas tran startup_class avg @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id] from=280u to=300u
let startup_na = (abs(startup_kick) + abs(startup_class)) * 1e9

* idle current after the common-mode loops, and the input step at IOUT
meas tran idle avg i(vsup) from=250u to=300u
meas tran out_before avg i(vmout) from=280u to=300u
meas tran out_after avg i(vmout) from=480u to=500u
let idd = -idle * 1e6
let idd_point_ua = -$idd_point * 1e6
let step_out_na = (out_after - out_before) * 1e9

echo "settle_us = $&settle"
echo "gm_final_pct = $&gm_final_pct"
echo "class_final_pct = $&class_final_pct"
echo "class_a_ratio = $&class_a_ratio"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd"
echo "idd_point_ua = $&idd_point_ua"
echo "step_out_na = $&step_out_na"
.endc
.end
