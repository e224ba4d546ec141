Cayo-Lowpass cmstep bench: common-mode loop of int_bal
*-------------------------------------------------------------------------------
* cmstep.spice : common-mode step response of the balanced integrator
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VGND VSS 0 0
xbias VDD VSS VBN VBNC VBP VBPC VGG VBA bias_cgm
xint VDD VSS INP INN OUT VBN VBNC VBP VBPC VGG VBA int_bal

.control
set bias = xbias
set bus = ""
.endc
.include bench/bias_check.spice

*-------------------------------------------------------------------------------
* Common-mode error into both inputs, 20 Mohm source impedance
*-------------------------------------------------------------------------------
* 130 nA is the 3 sigma common-mode error that the copies may leave at an
* integrator input.
VCM CM VSS 0.45
RSP INP CM 20Meg
RSN INN CM 20Meg
ISTEPP CM INP pwl(0 0 200u 0 201u 130n)
ISTEPN CM INN pwl(0 0 200u 0 201u 130n)

*-------------------------------------------------------------------------------
* Core output probes
*-------------------------------------------------------------------------------
* Device currents cannot be read from an extracted netlist, so a replica of
* each core's M1 (same gate, source and drain voltages, copied from the probed
* nets) carries the same current into its own ammeter. The copies load nothing
* inside int_bal. Its size must follow M1 in psti_core
* (tests/test_replicas.py compares them).
BSA RSA 0 V = v(xint.xa.s1)
BDA RDA 0 V = v(xint.ia)
BSB RSB 0 V = v(xint.xb.s1)
BDB RDB 0 V = v(xint.ib)
VRA RDA RDAM 0
VRB RDB RDBM 0
XRA RDAM VGG RSA VSS sky130_fd_pr__nfet_01v8 W=3 L=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
XRB RDBM VGG RSB VSS sky130_fd_pr__nfet_01v8 W=3 L=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

*-------------------------------------------------------------------------------
* Load: coefficient-mirror input replica
*-------------------------------------------------------------------------------
VOUT OUT LOAD 0
XLP LOAD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XLN LOADS LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XLC LOAD VBNC LOADS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3

.control
set num_threads=1

* The common-mode output is the sum of the two core output currents.
* Percentages are of the final change.
save i(vra) i(vrb)
tran 0.2u 600u 0 0.2u
let corea = i(vra)
let coreb = i(vrb)
let total = corea + coreb
meas tran before avg total from=150u to=200u
meas tran after avg total from=550u to=600u
let change = after - before
let excess = (total - after) * change / abs(change)
meas tran peak max excess from=200u to=600u
let overshoot_pct = 100 * peak / abs(change)
if overshoot_pct < 0
  let overshoot_pct = 0
end
if $bias_fail
  let overshoot_pct = 100
end
echo "overshoot_pct = $&overshoot_pct"

* Remaining shift of each core's output current (M1 drain)
meas tran abefore avg corea from=150u to=200u
meas tran aafter avg corea from=550u to=600u
meas tran bbefore avg coreb from=150u to=200u
meas tran bafter avg coreb from=550u to=600u
let shifta = abs(aafter - abefore)
let shiftb = abs(bafter - bbefore)
let shift_na = 1e9 * (shifta > shiftb ? shifta : shiftb)
if $bias_fail
  let shift_na = 1e6
end
echo "shift_na = $&shift_na"

* Settling: both outputs within 10 nA of their final values, from the step
let missa = abs(corea - aafter)
let missb = abs(coreb - bafter)
let miss = (missa + missb + abs(missa - missb)) / 2 - 10n
meas tran last when miss=0 cross=last
let settle_us = (last - 200u) * 1e6
if $bias_fail
  let settle_us = 1e4
end
echo "settle_us = $&settle_us"
.endc

.end
