startup bench of lpf4
* ------------------------------------------------------------------------------
* startup.spice : bias start-up and idle supply current of lpf4
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      pwl(0 0 10u {vdd})
rsup   vsrc   vdd    1
vhalf  half   0      pwl(0 0 10u {vdd/2})
isig   vcm    srcn   dc 0
.include bench/fixture.spice


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us. The bias current is read as the drop on
* the beta multiplier resistor (net ns); it is settled from the last time it
* leaves a 1% band around its final value. Idle current is read once every
* common-mode loop has settled.
.options method=gear
.control
tran 0.1u 300u 0 0.1u uic
let ibias = v(xdut.xbias.ns)
meas tran final avg ibias from=280u to=300u
let error = abs(ibias / final - 1)
meas tran leave when error=0.01 cross=last
let settle = (leave - 10u) * 1e6
meas tran idle avg i(vsup) from=250u to=300u
let idd = -idle * 1e6
echo "settle_us = $&settle"
echo "idd_ua = $&idd"
.endc
.end
