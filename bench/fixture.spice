* ------------------------------------------------------------------------------
* fixture.spice : front-end source, lpf4 and ADC load shared by the benches
* ------------------------------------------------------------------------------
* The deck drives node srcn from vcm with its stimulus, and supplies vdd and
* half (VDD/2).
vmin   srcn   iin    0
rsrc   iin    vcm    1meg
csrc   iin    vcm    2p
xdut   vdd    0      iin    vcm    iout    lpf4
vmout  iout   adc    0
rload  adc    half   10k
cload  adc    0      5p
