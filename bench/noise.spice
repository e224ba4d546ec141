noise bench of lpf4
* ------------------------------------------------------------------------------
* noise.spice : input-referred noise of lpf4, 100 Hz to 20 kHz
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
* The input source is a current source, so the input-referred total is in A.
.control
op
noise v(adc, half) isig dec 50 100 20k
* input-referred spectrum for the plots (A/sqrt(Hz))
wrdata noise_density.txt noise1.inoise_spectrum
setplot noise2
let total = inoise_total * 1e9
echo "in_rms_na = $&total"
.endc
.end
