Cayo-Lowpass core bench: int_bal with its sources and load
*-------------------------------------------------------------------------------
* core.spice : integrator constant, damping, gms2, current, IM3, headroom at
* full scale and the common-mode loop. The margin lines are written by a
* script (one line per device); see the comment above them.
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
* VTONE scales them: 1 for the IM3 record, 0 for the other transients.
VTONE TONEK 0 dc 1
BTONEP CM INP I = time > 200u ? v(tonek)*0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0
BTONEN INN CM I = time > 200u ? v(tonek)*0.27u*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0

* Full-scale tone for the headroom figures: 5 kHz from 100 us, its amplitude
* (VFS, set in .control from the 5 kHz gain; 1 us ramp) gives 2 uA peak in each core's
* M1 (IA - IB of 4 uA peak).
VFS FSA 0 dc 0
BFSP CM INP I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0
BFSN INN CM I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0

* Common-mode error for the loop figures: 130 nA (3 sigma) into both inputs
* from 100 us (VCME sets it, 0 except in that run).
VCME CMEK 0 dc 0
BCMP CM INP I = time > 100u ? v(cmek)*130n*min(1, (time-100u)/1u) : 0
BCMN CM INN I = time > 100u ? v(cmek)*130n*min(1, (time-100u)/1u) : 0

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

* Class-A bias of M1 at idle and M2's forward current: M2 is two units of
* M1 on the same gate and source, so IF2 = 2 IA.
op
let ia_idle_ua = 1e6 * @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[id]
let if2_ua = 2 * ia_idle_ua
echo "ia_idle_ua = $&ia_idle_ua"
echo "if2_ua = $&if2_ua"
* Input offset of core A's sense pair: at DC the integrator nulls the pair
* output, so V(IN) - V(S2) is the pair offset (devices, degeneration, loads).
let pair_vos_mv = 1000 * (v(inp) - v(xint.xa.s2))
echo "pair_vos_mv = $&pair_vos_mv"

* Full-scale amplitude per side from the gain at 5 kHz
ac lin 1 5k 5k
let fs_amp = 4e-6 / mag(i(vout))
alter VFS dc = $&fs_amp
alter VTONE dc = 0

* Headroom at full scale, one period from 100 us: the least VDS - VDSAT (mV)
* of each group of saturated devices in both cores and the subtractor.
*   margin_mv       core M1 and the followers (M3 to M6, shifters M15 to M18)
*   margin_pair_mv  sense pairs, their loads and tails (the IN ceiling)
*   margin_src_mv   core current sources IB1 and IB2
*   margin_sub_mv   subtractor inputs, followers, copies and the IB fold
*   margin_out_mv   subtractor output sink (depends on the load at OUT)
*   margin_cm_mv    common-mode loop
* in_floor_mv is the least V(INP) less the 0.3 V the copy sinks need.
save all
save @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm15.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm15.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm16.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm16.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm17.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm18.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm18.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm15.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm15.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm16.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm16.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm17.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm18.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm18.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xa.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm8.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xa.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xint.xa.xm10.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm14.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm14.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm8.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xint.xb.xm10.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xb.xm14.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm14.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xa.xm11.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm11.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xa.xm12.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm12.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xa.xm13.msky130_fd_pr__pfet_01v8[vds] @m.xint.xa.xm13.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm11.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm11.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm12.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm12.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xb.xm13.msky130_fd_pr__pfet_01v8[vds] @m.xint.xb.xm13.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm24.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm24.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm25.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm25.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm8.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm10.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm11.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm12.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm13.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm13.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm14.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm14.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xma1.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xma1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xma2.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xma2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm15.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm15.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm17.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm18.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm18.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm19.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm19.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm20.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm20.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm21.msky130_fd_pr__pfet_01v8[vds] @m.xint.xs.xm21.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xint.xs.xm22.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm22.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xs.xm23.msky130_fd_pr__nfet_01v8[vds] @m.xint.xs.xm23.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[id] @m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.25u 302u 102u 0.25u
let i1a = @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[id]
let i1_min_ua = 1e6 * vecmin(i1a)
let i1_max_ua = 1e6 * vecmax(i1a)
echo "i1_min_ua = $&i1_min_ua"
echo "i1_max_ua = $&i1_max_ua"
let in_floor_mv = 1000 * (vecmin(v(inp)) - 0.3)
let in_max_v = vecmax(v(inp))
echo "in_floor_mv = $&in_floor_mv"
echo "in_max_v = $&in_max_v"
* margin_mv
let m_xa_xm1 = 1000*(abs(@m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm1 = vecmin(m_xa_xm1)
let margin_mv = mn_xa_xm1
let m_xa_xm3 = 1000*(abs(@m.xint.xa.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm3 = vecmin(m_xa_xm3)
if mn_xa_xm3 < margin_mv
  let margin_mv = mn_xa_xm3
end
let m_xa_xm4 = 1000*(abs(@m.xint.xa.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm4 = vecmin(m_xa_xm4)
if mn_xa_xm4 < margin_mv
  let margin_mv = mn_xa_xm4
end
let m_xa_xm5 = 1000*(abs(@m.xint.xa.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm5 = vecmin(m_xa_xm5)
if mn_xa_xm5 < margin_mv
  let margin_mv = mn_xa_xm5
end
let m_xa_xm6 = 1000*(abs(@m.xint.xa.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm6 = vecmin(m_xa_xm6)
if mn_xa_xm6 < margin_mv
  let margin_mv = mn_xa_xm6
end
let m_xa_xm15 = 1000*(abs(@m.xint.xa.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm15.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm15 = vecmin(m_xa_xm15)
if mn_xa_xm15 < margin_mv
  let margin_mv = mn_xa_xm15
end
let m_xa_xm16 = 1000*(abs(@m.xint.xa.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm16.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm16 = vecmin(m_xa_xm16)
if mn_xa_xm16 < margin_mv
  let margin_mv = mn_xa_xm16
end
let m_xa_xm17 = 1000*(abs(@m.xint.xa.xm17.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm17.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm17 = vecmin(m_xa_xm17)
if mn_xa_xm17 < margin_mv
  let margin_mv = mn_xa_xm17
end
let m_xa_xm18 = 1000*(abs(@m.xint.xa.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm18.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm18 = vecmin(m_xa_xm18)
if mn_xa_xm18 < margin_mv
  let margin_mv = mn_xa_xm18
end
let m_xb_xm1 = 1000*(abs(@m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm1 = vecmin(m_xb_xm1)
if mn_xb_xm1 < margin_mv
  let margin_mv = mn_xb_xm1
end
let m_xb_xm3 = 1000*(abs(@m.xint.xb.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm3 = vecmin(m_xb_xm3)
if mn_xb_xm3 < margin_mv
  let margin_mv = mn_xb_xm3
end
let m_xb_xm4 = 1000*(abs(@m.xint.xb.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm4 = vecmin(m_xb_xm4)
if mn_xb_xm4 < margin_mv
  let margin_mv = mn_xb_xm4
end
let m_xb_xm5 = 1000*(abs(@m.xint.xb.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm5 = vecmin(m_xb_xm5)
if mn_xb_xm5 < margin_mv
  let margin_mv = mn_xb_xm5
end
let m_xb_xm6 = 1000*(abs(@m.xint.xb.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm6 = vecmin(m_xb_xm6)
if mn_xb_xm6 < margin_mv
  let margin_mv = mn_xb_xm6
end
let m_xb_xm15 = 1000*(abs(@m.xint.xb.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm15.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm15 = vecmin(m_xb_xm15)
if mn_xb_xm15 < margin_mv
  let margin_mv = mn_xb_xm15
end
let m_xb_xm16 = 1000*(abs(@m.xint.xb.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm16.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm16 = vecmin(m_xb_xm16)
if mn_xb_xm16 < margin_mv
  let margin_mv = mn_xb_xm16
end
let m_xb_xm17 = 1000*(abs(@m.xint.xb.xm17.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm17.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm17 = vecmin(m_xb_xm17)
if mn_xb_xm17 < margin_mv
  let margin_mv = mn_xb_xm17
end
let m_xb_xm18 = 1000*(abs(@m.xint.xb.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm18.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm18 = vecmin(m_xb_xm18)
if mn_xb_xm18 < margin_mv
  let margin_mv = mn_xb_xm18
end
echo "margin_mv = $&margin_mv"
* margin_pair_mv
let m_xa_xm7 = 1000*(abs(@m.xint.xa.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm7 = vecmin(m_xa_xm7)
let margin_pair_mv = mn_xa_xm7
let m_xa_xm8 = 1000*(abs(@m.xint.xa.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm8 = vecmin(m_xa_xm8)
if mn_xa_xm8 < margin_pair_mv
  let margin_pair_mv = mn_xa_xm8
end
let m_xa_xm9 = 1000*(abs(@m.xint.xa.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm9 = vecmin(m_xa_xm9)
if mn_xa_xm9 < margin_pair_mv
  let margin_pair_mv = mn_xa_xm9
end
let m_xa_xm10 = 1000*(abs(@m.xint.xa.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xa.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xa_xm10 = vecmin(m_xa_xm10)
if mn_xa_xm10 < margin_pair_mv
  let margin_pair_mv = mn_xa_xm10
end
let m_xa_xm14 = 1000*(abs(@m.xint.xa.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm14.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm14 = vecmin(m_xa_xm14)
if mn_xa_xm14 < margin_pair_mv
  let margin_pair_mv = mn_xa_xm14
end
let m_xb_xm7 = 1000*(abs(@m.xint.xb.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm7 = vecmin(m_xb_xm7)
if mn_xb_xm7 < margin_pair_mv
  let margin_pair_mv = mn_xb_xm7
end
let m_xb_xm8 = 1000*(abs(@m.xint.xb.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm8 = vecmin(m_xb_xm8)
if mn_xb_xm8 < margin_pair_mv
  let margin_pair_mv = mn_xb_xm8
end
let m_xb_xm9 = 1000*(abs(@m.xint.xb.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm9 = vecmin(m_xb_xm9)
if mn_xb_xm9 < margin_pair_mv
  let margin_pair_mv = mn_xb_xm9
end
let m_xb_xm10 = 1000*(abs(@m.xint.xb.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xb.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xb_xm10 = vecmin(m_xb_xm10)
if mn_xb_xm10 < margin_pair_mv
  let margin_pair_mv = mn_xb_xm10
end
let m_xb_xm14 = 1000*(abs(@m.xint.xb.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm14.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm14 = vecmin(m_xb_xm14)
if mn_xb_xm14 < margin_pair_mv
  let margin_pair_mv = mn_xb_xm14
end
echo "margin_pair_mv = $&margin_pair_mv"
* margin_src_mv
let m_xa_xm11 = 1000*(abs(@m.xint.xa.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm11.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm11 = vecmin(m_xa_xm11)
let margin_src_mv = mn_xa_xm11
let m_xa_xm12 = 1000*(abs(@m.xint.xa.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm12.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm12 = vecmin(m_xa_xm12)
if mn_xa_xm12 < margin_src_mv
  let margin_src_mv = mn_xa_xm12
end
let m_xa_xm13 = 1000*(abs(@m.xint.xa.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xa.xm13.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xa_xm13 = vecmin(m_xa_xm13)
if mn_xa_xm13 < margin_src_mv
  let margin_src_mv = mn_xa_xm13
end
let m_xb_xm11 = 1000*(abs(@m.xint.xb.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm11.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm11 = vecmin(m_xb_xm11)
if mn_xb_xm11 < margin_src_mv
  let margin_src_mv = mn_xb_xm11
end
let m_xb_xm12 = 1000*(abs(@m.xint.xb.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm12.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm12 = vecmin(m_xb_xm12)
if mn_xb_xm12 < margin_src_mv
  let margin_src_mv = mn_xb_xm12
end
let m_xb_xm13 = 1000*(abs(@m.xint.xb.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xb.xm13.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xb_xm13 = vecmin(m_xb_xm13)
if mn_xb_xm13 < margin_src_mv
  let margin_src_mv = mn_xb_xm13
end
echo "margin_src_mv = $&margin_src_mv"
* margin_sub_mv
let m_xs_xm1 = 1000*(abs(@m.xint.xs.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm1 = vecmin(m_xs_xm1)
let margin_sub_mv = mn_xs_xm1
let m_xs_xm2 = 1000*(abs(@m.xint.xs.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm2 = vecmin(m_xs_xm2)
if mn_xs_xm2 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm2
end
let m_xs_xm24 = 1000*(abs(@m.xint.xs.xm24.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm24.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm24 = vecmin(m_xs_xm24)
if mn_xs_xm24 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm24
end
let m_xs_xm3 = 1000*(abs(@m.xint.xs.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm3 = vecmin(m_xs_xm3)
if mn_xs_xm3 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm3
end
let m_xs_xm4 = 1000*(abs(@m.xint.xs.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm4 = vecmin(m_xs_xm4)
if mn_xs_xm4 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm4
end
let m_xs_xm5 = 1000*(abs(@m.xint.xs.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm5 = vecmin(m_xs_xm5)
if mn_xs_xm5 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm5
end
let m_xs_xm6 = 1000*(abs(@m.xint.xs.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm6 = vecmin(m_xs_xm6)
if mn_xs_xm6 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm6
end
let m_xs_xm25 = 1000*(abs(@m.xint.xs.xm25.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm25.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm25 = vecmin(m_xs_xm25)
if mn_xs_xm25 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm25
end
let m_xs_xm7 = 1000*(abs(@m.xint.xs.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm7 = vecmin(m_xs_xm7)
if mn_xs_xm7 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm7
end
let m_xs_xm8 = 1000*(abs(@m.xint.xs.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm8 = vecmin(m_xs_xm8)
if mn_xs_xm8 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm8
end
let m_xs_xm9 = 1000*(abs(@m.xint.xs.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm9 = vecmin(m_xs_xm9)
if mn_xs_xm9 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm9
end
let m_xs_xm10 = 1000*(abs(@m.xint.xs.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm10 = vecmin(m_xs_xm10)
if mn_xs_xm10 < margin_sub_mv
  let margin_sub_mv = mn_xs_xm10
end
echo "margin_sub_mv = $&margin_sub_mv"
* margin_out_mv
let m_xs_xm11 = 1000*(abs(@m.xint.xs.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm11 = vecmin(m_xs_xm11)
let margin_out_mv = mn_xs_xm11
let m_xs_xm12 = 1000*(abs(@m.xint.xs.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm12 = vecmin(m_xs_xm12)
if mn_xs_xm12 < margin_out_mv
  let margin_out_mv = mn_xs_xm12
end
echo "margin_out_mv = $&margin_out_mv"
* margin_cm_mv
let m_xs_xm13 = 1000*(abs(@m.xint.xs.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm13.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm13 = vecmin(m_xs_xm13)
let margin_cm_mv = mn_xs_xm13
let m_xs_xm14 = 1000*(abs(@m.xint.xs.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm14.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm14 = vecmin(m_xs_xm14)
if mn_xs_xm14 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm14
end
let m_xs_xma1 = 1000*(abs(@m.xint.xs.xma1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xma1.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xma1 = vecmin(m_xs_xma1)
if mn_xs_xma1 < margin_cm_mv
  let margin_cm_mv = mn_xs_xma1
end
let m_xs_xma2 = 1000*(abs(@m.xint.xs.xma2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xma2.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xma2 = vecmin(m_xs_xma2)
if mn_xs_xma2 < margin_cm_mv
  let margin_cm_mv = mn_xs_xma2
end
let m_xs_xm15 = 1000*(abs(@m.xint.xs.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm15.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm15 = vecmin(m_xs_xm15)
if mn_xs_xm15 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm15
end
let m_xs_xm17 = 1000*(abs(@m.xint.xs.xm17.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm17.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm17 = vecmin(m_xs_xm17)
if mn_xs_xm17 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm17
end
let m_xs_xm18 = 1000*(abs(@m.xint.xs.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm18.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm18 = vecmin(m_xs_xm18)
if mn_xs_xm18 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm18
end
let m_xs_xm19 = 1000*(abs(@m.xint.xs.xm19.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm19.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm19 = vecmin(m_xs_xm19)
if mn_xs_xm19 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm19
end
let m_xs_xm20 = 1000*(abs(@m.xint.xs.xm20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm20.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm20 = vecmin(m_xs_xm20)
if mn_xs_xm20 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm20
end
let m_xs_xm21 = 1000*(abs(@m.xint.xs.xm21.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.xs.xm21.msky130_fd_pr__pfet_01v8[vdsat]))
let mn_xs_xm21 = vecmin(m_xs_xm21)
if mn_xs_xm21 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm21
end
let m_xs_xm22 = 1000*(abs(@m.xint.xs.xm22.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm22.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm22 = vecmin(m_xs_xm22)
if mn_xs_xm22 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm22
end
let m_xs_xm23 = 1000*(abs(@m.xint.xs.xm23.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xs.xm23.msky130_fd_pr__nfet_01v8[vdsat]))
let mn_xs_xm23 = vecmin(m_xs_xm23)
if mn_xs_xm23 < margin_cm_mv
  let margin_cm_mv = mn_xs_xm23
end
echo "margin_cm_mv = $&margin_cm_mv"
destroy all

* Common-mode loop: 130 nA into both inputs from 100 us. The shift of each
* core's M1 current is held against a quarter of the 2 uA signal peak
* (cm_shift_ua <= 0.5); settling to 2% of the shift counted from the step.
alter VFS dc = 0
alter VCME dc = 1
save @m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[id] @m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 500u 0 0.2u
let icm = (@m.xint.xa.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xint.xb.xm1.msky130_fd_pr__nfet_01v8[id]) / 2
meas tran cmbefore avg icm from=60u to=100u
meas tran cmafter avg icm from=450u to=500u
let cmchange = cmafter - cmbefore
let cm_shift_ua = 1e6 * abs(cmchange)
let cm_gain = cmchange / 130n
echo "cm_shift_ua = $&cm_shift_ua"
echo "cm_gain = $&cm_gain"
let cmexcess = (icm - cmafter) * cmchange / abs(cmchange)
meas tran cmpeak max cmexcess from=100u to=500u
let cm_overshoot_pct = 100 * cmpeak / abs(cmchange)
if cm_overshoot_pct < 0
  let cm_overshoot_pct = 0
end
echo "cm_overshoot_pct = $&cm_overshoot_pct"
let cmmiss = abs(icm - cmafter) - 0.02 * abs(cmchange)
meas tran cmlast when cmmiss=0 cross=last
let cm_settle_us = (cmlast - 100u) * 1e6
echo "cm_settle_us = $&cm_settle_us"
destroy all

* Idle supply current before the tones begin
alter VCME dc = 0
alter VTONE dc = 1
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
