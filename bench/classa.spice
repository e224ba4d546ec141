class-A bench of lpf4
* ------------------------------------------------------------------------------
* classa.spice : class-A unit of lpf4 at its operating point
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
isig   vcm    srcn   0
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The class-A unit against its design value of 1 uA, read on the three units
* (MPI, cascoded by MPIC) that bias the input follower of in_stage, in the
* operating point that bias_check.spice solves and checks. A point that fails
* that check (bias_fail) prints a ratio of 0, so that row class_a_bias fails.
* How the filter reaches this point is timed by the startup bench.
.control
let class_a_ratio = abs(@m.xdut.xin.xmpi.msky130_fd_pr__pfet_01v8[id]) / 3u
if $bias_fail
  let class_a_ratio = 0
end
echo "class_a_ratio = $&class_a_ratio"
.endc
.end
