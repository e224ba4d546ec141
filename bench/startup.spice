startup bench of lpf4
* ------------------------------------------------------------------------------
* startup.spice : bias start-up, class-A bias and idle current of lpf4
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

* ------------------------------------------------------------------------------
* Working-point reference
* ------------------------------------------------------------------------------
vref   vref   0      {vdd}
xref   vref   0      rvbn   rvbnc  rvbp   rvbpc  rvgg   rvba   bias_cgm

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each current is timed against its value in the filter's own operating point
* at the full supply, to the last moment before the input step (300 us) that
* it is more than 1% off, and counted from the end of the 10 us ramp:
*   bias_cgm  every bias branch: MPT1 (VBP tracking), MP1 and MP2 (beta
*             multiplier), MP7 (VBN), MP3 (VBNC), MP4 (VBPC), MP5 (VBP),
*             MP6 and MN6 (VGG), MP8 (VBA), MP9 (class-A gate)
*   int_bal   in each of the four, core A's tail (M14) and M1, read on the
*             extracted devices X177 and X60 (tests/test_startup_probes.py
*             checks their terminals against the extraction)
*   class-A   MPI of in_stage and M1 of each coefficient cell
*   supply    the current of vsup
* settle_us is the latest of them. The start-up branches (the pull-up chain
* through MS2, some 20 nA, and the class-A sense MS7) carry no bias current
* and are printed apart. The operating point is accepted only when its
* constant-gm and class-A references (drops on ns and sa) lie within 1% of
* those of a second bias_cgm (xref) on a steady supply, which has no other
* state to land in; otherwise settle_us is 1000 us and the startup row fails.
* IOUT is timed to 10 nA of its operating point (settle_iout_us).
.options method=gear
.control
save v(xdut.xbias.ns) v(xdut.xbias.sa) i(vsup) i(vmout) v(xref.ns) v(xref.sa)
save @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xms2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xi1.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x60.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xi2.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi2.x60.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xi3.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi3.x60.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xi4.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi4.x60.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xc1.xm1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xc2.xm1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xc3.xm1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xc4.xm1.msky130_fd_pr__pfet_01v8[id]

* operating point: the settled value of every current
op
let ref_error = abs(v(xdut.xbias.ns) / v(xref.ns) - 1)
let ref_class_error = abs(v(xdut.xbias.sa) / v(xref.sa) - 1)
if ref_class_error > ref_error
  let ref_error = ref_class_error
end
let op_ref_pct = ref_error * 100
set op_ref_pct = $&op_ref_pct
let iout_point = i(vmout)
let points = vector(30)
let k = 0
foreach cur i(vsup) @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi2.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi2.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi3.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi3.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi4.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi4.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc1.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc2.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc3.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc4.xm1.msky130_fd_pr__pfet_01v8[id]
  let points[k] = $cur
  let k = k + 1
end
let chain_point = @m.xdut.xbias.xms2.msky130_fd_pr__nfet_01v8[id]
let sense_point = @m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id]

* start-up from 0 V
tran 0.1u 500u 0 0.1u uic
let before_step = time lt 300u
let last = 0
let latest = vector(30)
let k = 0
foreach cur i(vsup) @m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi1.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi2.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi2.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi3.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi3.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xi4.x177.msky130_fd_pr__pfet_01v8[id] @m.xdut.xi4.x60.msky130_fd_pr__nfet_01v8[id] @m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc1.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc2.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc3.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xc4.xm1.msky130_fd_pr__pfet_01v8[id]
  let error = abs($cur / op1.points[k] - 1)
  let latest[k] = (vecmax((error gt 0.01) * before_step * time) - 10u) * 1e6
  let this = latest[k]
  echo "settling of $cur, us after the ramp: $&this"
  if latest[k] > last
    let last = latest[k]
  end
  let k = k + 1
end
let settle = last
if (op1.ref_error > 0.01) | (op1.points[0] = 0)
  let settle = 1000
end
let iout_error = abs(i(vmout) - op1.iout_point)
let settle_iout_us = (vecmax((iout_error gt 10n) * before_step * time) - 10u) * 1e6

* latest settling of each group (us after the ramp)
let settle_supply_us = latest[0]
let settle_bias_us = vecmax(latest[1,11])
let settle_vgg_us = vecmax(latest[8,9])
let settle_core_us = vecmax(latest[12,19])
let settle_class_us = vecmax(latest[20,24])

* the start-up branches (pull-up chain through MS2, class-A sense MS7) carry
* no bias; they are timed the same way and printed, not counted in settle_us
let error = abs(@m.xdut.xbias.xms2.msky130_fd_pr__nfet_01v8[id] / op1.chain_point - 1)
let settle_chain_us = (vecmax((error gt 0.01) * before_step * time) - 10u) * 1e6
let error = abs(@m.xdut.xbias.xms7.msky130_fd_pr__pfet_01v8[id] / op1.sense_point - 1)
let settle_sense_us = (vecmax((error gt 0.01) * before_step * time) - 10u) * 1e6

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
echo "op_ref_pct = $op_ref_pct"
echo "settle_supply_us = $&settle_supply_us"
echo "settle_bias_us = $&settle_bias_us"
echo "settle_vgg_us = $&settle_vgg_us"
echo "settle_core_us = $&settle_core_us"
echo "settle_class_us = $&settle_class_us"
echo "settle_chain_us = $&settle_chain_us"
echo "settle_sense_us = $&settle_sense_us"
echo "settle_iout_us = $&settle_iout_us"
echo "class_a_ratio = $&class_a_ratio"
echo "startup_na = $&startup_na"
echo "idd_ua = $&idd"
echo "step_out_na = $&step_out_na"
.endc
.end
