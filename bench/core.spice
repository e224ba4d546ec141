Cayo-Lowpass core bench: int_bal with its sources and load
*-------------------------------------------------------------------------------
* core.spice : integrator constant, damping, gms2, current, IM3, headroom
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

.control
set bias = xbias
set bus = ""
.endc
.include bench/bias_check.spice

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
* VTONE scales them: 1 for the IM3 record, 0 for the other transients.
VTONE TONEK 0 dc 1
BTONEP CM INP I = time > 200u ? v(tonek)*0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0
BTONEN INN CM I = time > 200u ? v(tonek)*0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0

* Full-scale tone for the headroom figures: 5 kHz from 100 us, its amplitude
* (VFS, set from the 5 kHz gain; 1 us ramp) gives the 2 uA full-scale peak
* at OUT, 1 uA in each core's M1.
VFS FSA 0 dc 0
BFSP CM INP I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0
BFSN INN CM I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0

*-------------------------------------------------------------------------------
* Replicas of M1, the followers, the sense pair and the tail
*-------------------------------------------------------------------------------
* Device parameters cannot be read from an extracted netlist, so every device
* of the margin group has a replica here, with psti_core's W and L, whose
* terminal voltages are copied from the probed nets. The copies load nothing
* inside int_bal, and the supply side of each is a copy of VDDI so that
* idd_ua leaves them out. Sizes must follow psti_core
* (tests/test_replicas.py compares them).
BVD   VDR  VSS V = v(vddi)
* core A
BAS1  AS1  VSS V = v(xint.xa.s1)
BAS2  AS2  VSS V = v(xint.xa.s2)
BAD3  AD3  VSS V = v(xint.xa.d3)
BAD4  AD4  VSS V = v(xint.xa.d4)
BAVC  AVC  VSS V = v(xint.xa.vc)
BAG5  AG5  VSS V = v(xint.xa.g5)
BAG6  AG6  VSS V = v(xint.xa.g6)
BASA  ASA  VSS V = v(xint.xa.sa)
BASB  ASB  VSS V = v(xint.xa.sb)
BAPD  APD  VSS V = v(xint.xa.pd)
BATL  ATL  VSS V = v(xint.xa.tail)
BAIN  AIN  VSS V = v(inp)
BAO   AO   VSS V = v(xint.ia)
VAM1  AO   AOM  0
XRAM1   AOM   VGG   AS1   VSS sky130_fd_pr__nfet_01v8 W=3 L=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRAM3   AD3   AVC   AS1   VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRAM4   AD4   AVC   AS2   VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRAM5   AS1   AG5   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAM6   AS2   AG6   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAM15  VDR   AD3   AG5   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAM16  VDR   AD4   AG6   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAM17  AG5   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAM18  AG6   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAM7    APD   AIN   ASA   ASA  sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRAM8    AVC   AS2   ASB   ASB  sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRAM14   ATL   VBP   VDR   VDR  sky130_fd_pr__pfet_01v8 W=8.2 L=8 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98
* core B
BBS1  BS1  VSS V = v(xint.xb.s1)
BBS2  BS2  VSS V = v(xint.xb.s2)
BBD3  BD3  VSS V = v(xint.xb.d3)
BBD4  BD4  VSS V = v(xint.xb.d4)
BBVC  BVC  VSS V = v(xint.xb.vc)
BBG5  BG5  VSS V = v(xint.xb.g5)
BBG6  BG6  VSS V = v(xint.xb.g6)
BBSA  BSA  VSS V = v(xint.xb.sa)
BBSB  BSB  VSS V = v(xint.xb.sb)
BBPD  BPD  VSS V = v(xint.xb.pd)
BBTL  BTL  VSS V = v(xint.xb.tail)
BBIN  BIN  VSS V = v(inn)
BBO   BO   VSS V = v(xint.ib)
VBM1  BO   BOM  0
XRBM1   BOM   VGG   BS1   VSS sky130_fd_pr__nfet_01v8 W=3 L=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRBM3   BD3   BVC   BS1   VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBM4   BD4   BVC   BS2   VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRBM5   BS1   BG5   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBM6   BS2   BG6   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBM15  VDR   BD3   BG5   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBM16  VDR   BD4   BG6   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBM17  BG5   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBM18  BG6   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBM7    BPD   BIN   BSA   BSA  sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRBM8    BVC   BS2   BSB   BSB  sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRBM14   BTL   VBP   VDR   VDR  sky130_fd_pr__pfet_01v8 W=8.2 L=8 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98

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
if $bias_fail
  let w0_krad = 0
end
echo "w0_krad = $&w0_krad"
echo "w1_ratio = $&w1_ratio"

* Input conductance at 400 kHz is gms2: the integral term has faded and the
* gate capacitance of the sense pair only adds an imaginary part.
ac lin 3 300k 500k
let yin = 1/v(inp)
let gms2_us = 1e6 * real(yin[1])
echo "gms2_us = $&gms2_us"

* Class-A bias of M1 at idle and M2's forward current: M2 is two units of
* M1 on the same gate and source, so IF2 = 2 IA.
op
let ia_idle_ua = 1e6 * i(vam1)
let if2_ua = 2 * ia_idle_ua
echo "ia_idle_ua = $&ia_idle_ua"
if $bias_fail
  let if2_ua = 0
end
echo "if2_ua = $&if2_ua"

* Input offset of core A's sense pair: at DC the integrator nulls the pair
* output, so V(IN) - V(S2) is the pair offset (devices, degeneration, loads).
let pair_vos_mv = 1000 * (v(inp) - v(xint.xa.s2))
echo "pair_vos_mv = $&pair_vos_mv"

* Full-scale amplitude per side from the gain at 5 kHz
ac lin 1 5k 5k
let fs_amp = 2e-6 / mag(i(vout))
alter VFS dc = $&fs_amp
alter VTONE dc = 0

* Headroom at full scale over one period from 100 us: the least VDS - VDSAT
* of core M1, the followers (M3 to M6, shifters M15 to M18), the sense pair
* M7 M8 and the tail M14 of both cores
save all
save i(vam1)
foreach device xram1 xram3 xram4 xram5 xram6 xram15 xram16 xram17 xram18 xrbm1 xrbm3 xrbm4 xrbm5 xrbm6 xrbm15 xrbm16 xrbm17 xrbm18
  save @m.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xram7 xram8 xram14 xrbm7 xrbm8 xrbm14
  save @m.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 0.25u 302u 102u 0.25u
let i1_min_ua = 1e6 * vecmin(i(vam1))
let i1_max_ua = 1e6 * vecmax(i(vam1))
echo "i1_min_ua = $&i1_min_ua"
echo "i1_max_ua = $&i1_max_ua"
let margin_mv = 1e6
foreach device xram1 xram3 xram4 xram5 xram6 xram15 xram16 xram17 xram18 xrbm1 xrbm3 xrbm4 xrbm5 xrbm6 xrbm15 xrbm16 xrbm17 xrbm18
  let vds = @m.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_mv
    let margin_mv = margin
  end
end
let pair_margin_mv = 1e6
foreach device xram7 xram8 xrbm7 xrbm8
  let margin = 1000 * vecmin(abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < pair_margin_mv
    let pair_margin_mv = margin
  end
end
let tail_margin_mv = 1e6
foreach device xram14 xrbm14
  let margin = 1000 * vecmin(abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < tail_margin_mv
    let tail_margin_mv = margin
  end
end
if pair_margin_mv < margin_mv
  let margin_mv = pair_margin_mv
end
if tail_margin_mv < margin_mv
  let margin_mv = tail_margin_mv
end
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
if $bias_fail
  let margin_mv = -1000
end
echo "margin_mv = $&margin_mv"
destroy all

* Idle supply current before the tones begin
alter VFS dc = 0
alter VTONE dc = 1
tran 1u 200u 0 1u
meas tran idle avg i(vmeas) from=100u to=200u
let idd_ua = idle * 1e6
echo "idd_ua = $&idd_ua"

* Coherent record, 2 ms from 1 ms: 10 and 11 periods of the tones
tran 0.25u 2.99975m 1m 0.25u
linearize i(vout)
let response = i(vout)
* With a wrong bias no record is written, so the spectrum step fails
if $bias_fail = 0
  wrdata core_im3.txt response
end
.endc

.end
