tran bench of lpf4
* ------------------------------------------------------------------------------
* tran.spice : passband tone and alias-band tone through the filter
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
ipass  vcm    srcn   sin(0 1u 2k 200u)
istop  vcm    srcn   sin(0 1u 100k 200u)
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The tones start at 200 us, once the bias and the common-mode loops have
* settled. The record runs from 450 us for 500 us (one period of 2 kHz and
* fifty of 100 kHz) on a uniform 0.1 us grid of 5000 points.
.control
tran 0.1u 949.9u 450u 0.1u
linearize i(vmin) i(vmout)
let source = i(vmin)
let response = i(vmout)
* With a wrong bias no record is written, so the spectrum step fails
if $bias_fail = 0
  set wr_singlescale
  wrdata tran_record.txt source response
end
.endc
.end
