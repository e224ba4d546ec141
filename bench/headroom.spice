Cayo-Lowpass headroom bench: int_bal at a full-scale peak
*-------------------------------------------------------------------------------
* headroom.spice : least VDS - VDSAT of every stack of int_bal at full scale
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

* Full-scale tone for the headroom figures: 5 kHz from 100 us, its amplitude
* (VFS, set from the 5 kHz gain; 1 us ramp) gives the 2 uA full-scale peak
* at OUT, 1 uA in each core's M1.
VFS FSA 0 dc 0
BFSP CM INP I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0
BFSN INN CM I = time > 100u ? v(fsa)*min(1, (time-100u)/1u)*cos(2*pi*5k*(time-100u)) : 0

*-------------------------------------------------------------------------------
* Load: coefficient-mirror input replica
*-------------------------------------------------------------------------------
VOUT OUT LOAD 0
XLP LOAD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XLN LOADS LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XLC LOAD VBNC LOADS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3


.control
set num_threads=1

* Full-scale amplitude per side from the gain at 5 kHz
ac lin 1 5k 5k
let fs_amp = 2e-6 / mag(i(vout))
alter VFS dc = $&fs_amp

* Device parameters are read, so this bench runs on the schematic
* (signoff sim ... headroom --schematic). One period of the full-scale tone
* from 100 us; each group prints its least VDS - VDSAT in mV.
save all
foreach device xa.xm1 xa.xm3 xa.xm4 xa.xm5 xa.xm6 xa.xm15 xa.xm16 xa.xm17 xa.xm18 xb.xm1 xb.xm3 xb.xm4 xb.xm5 xb.xm6 xb.xm15 xb.xm16 xb.xm17 xb.xm18
  save @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xa.xm9 xa.xm10 xb.xm9 xb.xm10
  save @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xa.xm7 xa.xm8 xa.xm14 xb.xm7 xb.xm8 xb.xm14
  save @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device xa.xm11 xa.xm12 xa.xm13 xb.xm11 xb.xm12 xb.xm13
  save @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device xs.xm24 xs.xm25 xs.xm9 xs.xm10
  save @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xs.xm1 xs.xm2 xs.xm3 xs.xm4 xs.xm5 xs.xm6 xs.xm7 xs.xm8
  save @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device xs.xm11 xs.xm12
  save @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xs.xma2 xs.xm15 xs.xm17 xs.xm18 xs.xm22 xs.xm23
  save @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xs.xm13 xs.xm14 xs.xma1 xs.xm19 xs.xm20 xs.xm21
  save @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 0.25u 302u 102u 0.25u
let in_floor_mv = 1000 * (vecmin(v(inp)) - 0.3)
let in_max_v = vecmax(v(inp))
echo "in_floor_mv = $&in_floor_mv"
echo "in_max_v = $&in_max_v"

* margin_mv
let margin_mv = 1e6
foreach device xa.xm1 xa.xm3 xa.xm4 xa.xm5 xa.xm6 xa.xm15 xa.xm16 xa.xm17 xa.xm18 xb.xm1 xb.xm3 xb.xm4 xb.xm5 xb.xm6 xb.xm15 xb.xm16 xb.xm17 xb.xm18
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_mv
    let margin_mv = margin
  end
end
echo "margin_mv = $&margin_mv"

* margin_pair_mv
let margin_pair_mv = 1e6
foreach device xa.xm9 xa.xm10 xb.xm9 xb.xm10
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_pair_mv
    let margin_pair_mv = margin
  end
end
foreach device xa.xm7 xa.xm8 xa.xm14 xb.xm7 xb.xm8 xb.xm14
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_pair_mv
    let margin_pair_mv = margin
  end
end
echo "margin_pair_mv = $&margin_pair_mv"

* margin_src_mv
let margin_src_mv = 1e6
foreach device xa.xm11 xa.xm12 xa.xm13 xb.xm11 xb.xm12 xb.xm13
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_src_mv
    let margin_src_mv = margin
  end
end
echo "margin_src_mv = $&margin_src_mv"

* margin_sub_mv
let margin_sub_mv = 1e6
foreach device xs.xm24 xs.xm25 xs.xm9 xs.xm10
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_sub_mv
    let margin_sub_mv = margin
  end
end
foreach device xs.xm1 xs.xm2 xs.xm3 xs.xm4 xs.xm5 xs.xm6 xs.xm7 xs.xm8
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_sub_mv
    let margin_sub_mv = margin
  end
end
echo "margin_sub_mv = $&margin_sub_mv"

* margin_out_mv
let margin_out_mv = 1e6
foreach device xs.xm11 xs.xm12
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_out_mv
    let margin_out_mv = margin
  end
end
echo "margin_out_mv = $&margin_out_mv"

* margin_cm_mv
let margin_cm_mv = 1e6
foreach device xs.xma2 xs.xm15 xs.xm17 xs.xm18 xs.xm22 xs.xm23
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_cm_mv
    let margin_cm_mv = margin
  end
end
foreach device xs.xm13 xs.xm14 xs.xma1 xs.xm19 xs.xm20 xs.xm21
  let vds = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xint.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = 1000 * vecmin(vds - vdsat)
  if margin < margin_cm_mv
    let margin_cm_mv = margin
  end
end
echo "margin_cm_mv = $&margin_cm_mv"
.endc

.end
