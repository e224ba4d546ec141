ac bench of lpf4
* ------------------------------------------------------------------------------
* ac.spice : gain at 1 kHz, cutoff and stopband of lpf4
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
isig   vcm    srcn   dc 0 ac 1
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
ac dec 50 100 1meg
let gain = db(i(vmout) / i(vmin))
* A wrong bias gives failing figures, and no measure that could fail
if $bias_fail
  let g1k = 100
  let cutoff = 0
  let stopband = 0
else
  meas ac g1k find gain at=1e3
  let limit = g1k - 3
  meas ac fc when gain=$&limit fall=1
  let cutoff = fc / 1000
* meas max leaves out the last point of the sweep, which is 1 MHz here, so
* the stopband peak is taken from the gain vector with 100 kHz and up kept.
  let stopband_points = real(frequency) ge 99.99e3
  let leak = vecmax(gain * stopband_points - 1000 * (1 - stopband_points))
  let stopband = g1k - leak
end
echo "gain_1k_db = $&g1k"
echo "cutoff_khz = $&cutoff"
echo "stopband_db = $&stopband"
let magnitude = abs(i(vmout) / i(vmin))
wrdata ac_response.txt magnitude
.endc
.end
