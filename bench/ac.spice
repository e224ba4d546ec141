ac bench of lpf4
* ------------------------------------------------------------------------------
* ac.spice : gain at 1 kHz and cutoff of lpf4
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

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
ac dec 50 100 1meg
let gain = db(i(vmout) / i(vmin))
meas ac g1k find gain at=1e3
let limit = g1k - 3
meas ac fc when gain=$&limit fall=1
let cutoff = fc / 1000
echo "gain_1k_db = $&g1k"
echo "cutoff_khz = $&cutoff"
let magnitude = abs(i(vmout) / i(vmin))
wrdata ac_response.txt magnitude
.endc
.end
