startup bench of lpf4
* ------------------------------------------------------------------------------
* startup.spice : bias start-up and idle current of lpf4
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
* The dc values give the operating point; the transient starts from 0 V (uic).
vsup   vsrc   0      dc {vdd}    pwl(0 0 10u {vdd})
rsup   vsrc   vdd    1
vhalf  half   0      dc {vdd/2}  pwl(0 0 10u {vdd/2})
isig   vcm    srcn   pwl(0 0 300u 0 301u 200n)
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* bias_check.spice solves the filter's operating point at the full supply
* (the dc values) and checks its bias against a bias_cgm solved alone; a
* point that fails that check (bias_fail) gives a settling time of 1000 us,
* so that the startup row fails. The transient then starts from 0 V (uic).
*
* Each current below is timed against its value in that operating point, to
* the last moment before the input step (300 us) that it is more than 1% off,
* and counted from the end of the 10 us ramp:
*   bias_cgm  every bias branch: MPT1 (VBP tracking), MP1 and MP2 (beta
*             multiplier), MP7 (VBN), MP3 (VBNC), MP4 (VBPC), MP5 (VBP),
*             MP6 and MN6 (VGG), MP8 (VBA), MP9 (class-A gate)
*   int_bal   in each of the four, core A's tail (M14) and M1, read on the
*             extracted devices X176 and X64 (tests/test_startup_probes.py
*             checks their terminals against the extraction)
*   class-A   MPI of in_stage and M1 of each coefficient cell
*   supply    the current of vsup
* settle_us is the latest of them. The start-up branches (the pull-up chain
* through MS2, some 20 nA, and the class-A sense MS7) carry no bias current;
* they are timed the same way and printed apart. IOUT is timed to 10 nA of
* its operating point (settle_iout_us).
.options method=gear
.control
set currents = ( i(vsup) @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x176.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x64.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi2.x176.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi2.x64.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi3.x176.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi3.x64.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi4.x176.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi4.x64.msky130_fd_pr__nfet_01v8[id] @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc1.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc2.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc3.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc4.xm1.msky130_fd_pr__pfet_01v8[id] )
set branches = ( @m.xdut.xbias.xms2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id] )
save i(vsup) i(vmout) $currents $branches @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id]

* the operating point of bias_check.spice: the settled value of each current
set point_plot = $curplot
let points = vector(25)
let k = 0
foreach cur $currents
  let points[k] = $cur
  let k = k + 1
end
let branch_points = vector(2)
let k = 0
foreach cur $branches
  let branch_points[k] = $cur
  let k = k + 1
end
let iout_point = i(vmout)

* start-up from 0 V
tran 0.1u 500u 0 0.1u uic
let before_step = time lt 300u
let latest = vector(25)
let k = 0
foreach cur $currents
  let error = abs($cur / {$point_plot}.points[k] - 1)
  let latest[k] = (vecmax((error gt 0.01) * before_step * time) - 10u) * 1e6
  let this = latest[k]
  echo "settling of $cur, us after the ramp: $&this"
  let k = k + 1
end
let settle = vecmax(latest)
if $bias_fail
  let settle = 1000
end
let settle_supply_us = latest[0]
let settle_bias_us = vecmax(latest[1,11])
let settle_vgg_us = vecmax(latest[8,9])
let settle_core_us = vecmax(latest[12,19])
let settle_class_us = vecmax(latest[20,24])

* the start-up branches, printed apart
let branch_latest = vector(2)
let k = 0
foreach cur $branches
  let error = abs($cur / {$point_plot}.branch_points[k] - 1)
  let branch_latest[k] = (vecmax((error gt 0.01) * before_step * time) - 10u) * 1e6
  let k = k + 1
end
let settle_chain_us = branch_latest[0]
let settle_sense_us = branch_latest[1]

let iout_error = abs(i(vmout) - {$point_plot}.iout_point)
let settle_iout_us = (vecmax((iout_error gt 10n) * before_step * time) - 10u) * 1e6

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
echo "settle_supply_us = $&settle_supply_us"
echo "settle_bias_us = $&settle_bias_us"
echo "settle_vgg_us = $&settle_vgg_us"
echo "settle_core_us = $&settle_core_us"
echo "settle_class_us = $&settle_class_us"
echo "settle_chain_us = $&settle_chain_us"
echo "settle_sense_us = $&settle_sense_us"
echo "settle_iout_us = $&settle_iout_us"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd"
echo "step_out_na = $&step_out_na"
.endc
.end
