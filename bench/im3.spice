im3 bench of lpf4
* ------------------------------------------------------------------------------
* im3.spice : two-tone intermodulation of the filter
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* Peak of each tone. Row im3 is judged at 1 uA, the specification's full
* scale, and make dynamic-range sets other peaks with --at tone=...
.param tone = 1u

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
itone1 vcm    srcn   sin(0 {tone} 5k 200u)
itone2 vcm    srcn   sin(0 {tone} 5.5k 200u)
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The tones start at 200 us, once the bias and the common-mode loops have
* settled. The record runs from 500 us for 2 ms (ten periods of 5 kHz, eleven
* of 5.5 kHz) on a uniform 0.5 us grid of 4000 points.
.control
tran 0.5u 2499.5u 500u 0.5u
linearize i(vmout)
let response = i(vmout)
* With a wrong bias no record is written, so the spectrum step fails
if $bias_fail = 0
  set wr_singlescale
  wrdata im3_record.txt response
end
.endc
.end
