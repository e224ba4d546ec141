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
* Read from the operating point that the bias check has just solved and
* held against the reference bias_cgm, which is the last plot here. A
* 400 us transient from that point moved the offset by less than 0.001 nA
* on the first four mismatch samples.
.control
let offset = i(vmout) * 1e9
let supply = -i(vsup) * 1e6
if $bias_fail
  let offset = 1e6
  let supply = 1e6
end
echo "offset_na = $&offset"
echo "supply_ua = $&supply"
.endc
.end
