offset bench of lpf4
* ------------------------------------------------------------------------------
* offset.spice : output offset and supply current of lpf4
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
isig   vcm    srcn   dc 0
.include bench/fixture.spice
.include bench/bias_check.spice


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Read from a transient, after the bias and every common-mode loop have
* settled, since a failed operating point would pass silently.
.options method=gear
.control
tran 0.5u 400u 0 0.5u
meas tran idle avg i(vmout) from=350u to=400u
meas tran drawn avg i(vsup) from=350u to=400u
let offset = idle * 1e9
let supply = -drawn * 1e6
if $bias_fail
  let offset = 1e6
  let supply = 1e6
end
echo "offset_na = $&offset"
echo "supply_ua = $&supply"
.endc
.end
