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
.include bench/bias_check.spice


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The input source is a current source, so the input-referred total is in A.
.control
noise v(adc, half) isig dec 50 100 20k
* The integrated plot comes last; plot numbers count the bias check's ops
let total = inoise_total * 1e9
if $bias_fail
  let total = 1000
end
echo "in_rms_na = $&total"
* input-referred spectrum for the plots (A/sqrt(Hz))
setplot previous
wrdata noise_density.txt inoise_spectrum
.endc
.end
