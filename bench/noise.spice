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
vmin   srcn   iin    0
rsrc   iin    vcm    1meg
csrc   iin    vcm    2p
xdut   vdd    0      iin    vcm    iout    lpf4
vmout  iout   adc    0
rload  adc    half   10k
cload  adc    0      5p


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The input source is a current source, so the input-referred total is in A.
.control
op
noise v(adc, half) isig dec 50 100 20k
setplot noise2
let total = inoise_total * 1e9
echo "in_rms_na = $&total"
.endc
.end
