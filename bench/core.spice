Cayo-Lowpass core bench: int_bal with its sources and load
*-------------------------------------------------------------------------------
* core.spice : integrator constant, damping, gms2, current and IM3
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VGND VSS 0 0
xbias VDD VSS VBN VBNC VBP VBPC VGG VBA bias_cgm

* int_bal draws its supply through VMEAS, so idd_ua leaves out bias and load.
VMEAS VDD VDDI 0
xint VDDI VSS INP INN OUT VBN VBNC VBP VBPC VGG VBA int_bal

*-------------------------------------------------------------------------------
* Balanced input, 20 Mohm source impedance
*-------------------------------------------------------------------------------
VCM CM VSS 0.45
RSP INP CM 20Meg
RSN INN CM 20Meg
IACP CM INP dc 0 ac 1
IACN INN CM dc 0 ac 1

* Two tones of 0.27 uA per side from 200 us. Cosine phase leaves no DC step
* in the integral, which the slow w1 pole would otherwise carry into the record.
BTONEP CM INP I = time > 200u ? 0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0
BTONEN INN CM I = time > 200u ? 0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0

*-------------------------------------------------------------------------------
* Load: coefficient-mirror input replica
*-------------------------------------------------------------------------------
VOUT OUT LOAD 0
XLP LOAD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XLN LOADS LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XLC LOAD VBNC LOADS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3

.control
set num_threads=1

* Integrator fit, -w0/(s + w1) at 2 kHz and 20 kHz
ac lin 19 2k 20k
let h = i(vout)
let hinv = 1/h
let omega = 2*pi*frequency
let w0fit = -(omega[18] - omega[0]) / (imag(hinv[18]) - imag(hinv[0]))
let w1fit = -w0fit * (real(hinv[0]) + real(hinv[18])) / 2
let w0_krad = w0fit / 1000
let w1_ratio = w1fit / w0fit
echo "w0_krad = $&w0_krad"
echo "w1_ratio = $&w1_ratio"

* Input conductance at 400 kHz is gms2: the integral term has faded and the
* gate capacitance of the sense pair only adds an imaginary part.
ac lin 3 300k 500k
let yin = 1/v(inp)
let gms2_us = 1e6 * real(yin[1])
echo "gms2_us = $&gms2_us"

* Idle supply current before the tones begin
tran 1u 200u 0 1u
meas tran idle avg i(vmeas) from=100u to=200u
let idd_ua = idle * 1e6
echo "idd_ua = $&idd_ua"

* Coherent record, 2 ms from 1 ms: 10 and 11 periods of the tones
tran 0.25u 2.99975m 1m 0.25u
linearize i(vout)
let response = i(vout)
wrdata core_im3.txt response
.endc

.end
