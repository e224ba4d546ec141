overload bench of lpf4
* ------------------------------------------------------------------------------
* overload.spice : recovery of lpf4 after a 10 uA peak input burst
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
.param burst=10u
bburst vcm    srcn   I = (time > 300u && time < 700u) ? burst*sin(2*pi*5k*(time-300u)) : 0
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Two periods of 5 kHz at 10 uA peak, five times the full scale, from 300 us.
* The filter's own ringing after the burst lasts longer than the recovery
* allowed, so the same burst at 1 uA, scaled by ten, is taken as the linear
* response. Recovery is counted from the end of the burst (700 us) to the last
* time the output leaves a band of 100 nA (1% of the burst) around it.
.options method=gear
.control
set num_threads=1
alterparam burst=1u
reset
tran 0.5u 1.2m 0 0.5u
linearize i(vmout)
meas tran idle1 avg i(vmout) from=200u to=300u
let linear = 10 * (i(vmout) - idle1)
set linear_plot = $curplot
alterparam burst=10u
reset
tran 0.5u 1.2m 0 0.5u
linearize i(vmout)
meas tran idle avg i(vmout) from=200u to=300u
let miss = abs(i(vmout) - idle - {$linear_plot}.linear) - 100n
meas tran last when miss=0 cross=last
let recovery_us = (last - 700u) * 1e6
if $bias_fail
  let recovery_us = 1e4
end
echo "recovery_us = $&recovery_us"
let error = i(vmout) - idle - {$linear_plot}.linear
wrdata overload_error.txt error
.endc
.end
