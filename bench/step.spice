step bench of lpf4
* ------------------------------------------------------------------------------
* step.spice : overshoot of the filter after a small input step
* ------------------------------------------------------------------------------
.include design/lpf4.spice

* ------------------------------------------------------------------------------
* Supply, front end and ADC load
* ------------------------------------------------------------------------------
vsup   vsrc   0      {vdd}
rsup   vsrc   vdd    1
vhalf  half   0      {vdd/2}
isig   vcm    srcn   pwl(0 0 300u 0 301u 0.2u)
.include bench/fixture.spice
.include bench/bias_check.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The step comes at 300 us, after the bias and every common-mode loop have
* settled; the response is read against the level just before it.
.control
tran 0.2u 700u 250u
let iout = i(vmout)
meas tran before avg iout from=280u to=300u
meas tran after avg iout from=650u to=700u
meas tran peak max iout from=301u to=650u
meas tran trough min iout from=301u to=650u
let change = after - before
if change > 0
  let overshoot = 100 * (peak - after) / change
else
  let overshoot = 100 * (trough - after) / change
end
if $bias_fail
  let overshoot = 100
end
echo "overshoot_pct = $&overshoot"
linearize iout
wrdata step_record.txt iout
.endc
.end
