v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
coef3.sch : coefficient mirror of integrator I3
----------------------------------------------------------------} -420 -700 0 0 0.35 0.35 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=FWDP}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=FWDN}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=FBP}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=FBN}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -150 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 -120 0 0 {name=p11 lab=VBPC}
C {iopin.sym} -400 -90 0 0 {name=p12 lab=VBA}
T {input} 0 -440 0 0 0.3 0.3 {}
L 4 0 -405 320 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=M1 L=11.4 W=8 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -360 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -330 0 0 {name=l2 lab=VBA}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=in_p}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=VDD}
T {17 units, 2.5 uA, 1.5 x peak of x3 at 0.95 VBA} 60 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=M2 L=2 W=4 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -240 0 1 {name=l5 lab=in_p}
C {lab_pin.sym} -20 -210 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l8 lab=VDD}
T {VBPC cascode, W/L 2 for low VSG} 60 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=M3 L=1 W=12 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=IN}
C {lab_pin.sym} -20 30 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=in_n}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=VSS}
T {wide, lifts the diode VDS to the output level} 60 15 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 L=11 W=0.7 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=in_n}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {diode, 7.7 um2 unit, VDSAT 0.17 V at peak} 60 135 0 0 0.18 0.18 {}
T {pmos side} 400 -440 0 0 0.3 0.3 {}
L 4 400 -405 720 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -330 0 0 {name=M5 L=7 W=3.5 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -360 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -330 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 420 -300 0 1 {name=l19 lab=copy_p}
C {lab_pin.sym} 420 -330 0 1 {name=l20 lab=VDD}
T {8 units of 24.5 um2, W/L 0.5 for low VDSAT} 460 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -210 0 0 {name=M6 L=1 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -240 0 1 {name=l21 lab=copy_p}
C {lab_pin.sym} 380 -210 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 420 -180 0 1 {name=l23 lab=pgate}
C {lab_pin.sym} 420 -210 0 1 {name=l24 lab=VDD}
T {VBPC cascode, W/L 8 for low VSG} 460 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 30 0 0 {name=M7 L=1 W=12 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 380 30 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 420 60 0 1 {name=l27 lab=copy_n}
C {lab_pin.sym} 420 30 0 1 {name=l28 lab=VSS}
T {matches input cascode} 460 15 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M8 L=11 W=0.7 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l29 lab=copy_n}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 420 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l32 lab=VSS}
T {8/17 of the input, saves current} 460 135 0 0 0.18 0.18 {}
T {bias replica} 800 -440 0 0 0.3 0.3 {}
L 4 800 -405 1120 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -330 0 0 {name=M9 L=11.4 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -360 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -330 0 0 {name=l34 lab=VBA}
C {lab_pin.sym} 820 -300 0 1 {name=l35 lab=ref_p}
C {lab_pin.sym} 820 -330 0 1 {name=l36 lab=VDD}
T {3 units of the input bias} 860 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -210 0 0 {name=M10 L=2 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -240 0 1 {name=l37 lab=ref_p}
C {lab_pin.sym} 780 -210 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 820 -180 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 820 -210 0 1 {name=l40 lab=VDD}
T {VBPC cascode, W/L 2 for low VSG} 860 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 30 0 0 {name=M11 L=1 W=12 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l41 lab=nref}
C {lab_pin.sym} 780 30 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 820 60 0 1 {name=l43 lab=ref_n}
C {lab_pin.sym} 820 30 0 1 {name=l44 lab=VSS}
T {matches input cascode} 860 15 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M12 L=20 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l45 lab=ref_n}
C {lab_pin.sym} 780 150 0 0 {name=l46 lab=nref}
C {lab_pin.sym} 820 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l48 lab=VSS}
T {40 um2 unit, bias node only} 860 135 0 0 0.18 0.18 {}
T {FWDP  -17/17} 1200 -440 0 0 0.3 0.3 {}
L 4 1200 -405 1520 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -330 0 0 {name=M13 L=11.4 W=8 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -330 0 0 {name=l50 lab=VBA}
C {lab_pin.sym} 1220 -300 0 1 {name=l51 lab=fwdp_p}
C {lab_pin.sym} 1220 -330 0 1 {name=l52 lab=VDD}
T {17 units, cancels the bias} 1260 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -210 0 0 {name=M14 L=2 W=4 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -240 0 1 {name=l53 lab=fwdp_p}
C {lab_pin.sym} 1180 -210 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1220 -180 0 1 {name=l55 lab=FWDP}
C {lab_pin.sym} 1220 -210 0 1 {name=l56 lab=VDD}
T {VBPC cascode, W/L 2 for low VSG} 1260 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M15 L=11 W=0.7 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l57 lab=FWDP}
C {lab_pin.sym} 1180 150 0 0 {name=l58 lab=IN}
C {lab_pin.sym} 1220 180 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l60 lab=VSS}
T {-17/17 of x, no cascode for compliance} 1260 135 0 0 0.18 0.18 {}
T {FWDN  +17/17} 1600 -440 0 0 0.3 0.3 {}
L 4 1600 -405 1920 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -330 0 0 {name=M16 L=7 W=3.5 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -360 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 -330 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 1620 -300 0 1 {name=l63 lab=fwdn_p}
C {lab_pin.sym} 1620 -330 0 1 {name=l64 lab=VDD}
T {17 units, +17/17 of x} 1660 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -210 0 0 {name=M17 L=1 W=8 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -240 0 1 {name=l65 lab=fwdn_p}
C {lab_pin.sym} 1580 -210 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 1620 -180 0 1 {name=l67 lab=FWDN}
C {lab_pin.sym} 1620 -210 0 1 {name=l68 lab=VDD}
T {VBPC cascode, W/L 8 for low VSG} 1660 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M18 L=20 W=2 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l69 lab=FWDN}
C {lab_pin.sym} 1580 150 0 0 {name=l70 lab=nref}
C {lab_pin.sym} 1620 180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l72 lab=VSS}
T {17 units, cancels the bias, no cascode} 1660 135 0 0 0.18 0.18 {}
T {FBP  +13/17} 2000 -440 0 0 0.3 0.3 {}
L 4 2000 -405 2320 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -330 0 0 {name=M19 L=7 W=3.5 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -360 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1980 -330 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 2020 -300 0 1 {name=l75 lab=fbp_p}
C {lab_pin.sym} 2020 -330 0 1 {name=l76 lab=VDD}
T {13 units, +13/17 of x (d3 0.765; the core fit with RZ gives 0.737)} 2060 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -210 0 0 {name=M20 L=1 W=8 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -240 0 1 {name=l77 lab=fbp_p}
C {lab_pin.sym} 1980 -210 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 2020 -180 0 1 {name=l79 lab=FBP}
C {lab_pin.sym} 2020 -210 0 1 {name=l80 lab=VDD}
T {VBPC cascode, W/L 8 for low VSG} 2060 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M21 L=20 W=2 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l81 lab=FBP}
C {lab_pin.sym} 1980 150 0 0 {name=l82 lab=nref}
C {lab_pin.sym} 2020 180 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 150 0 1 {name=l84 lab=VSS}
T {13 units, cancels the bias, no cascode} 2060 135 0 0 0.18 0.18 {}
T {FBN  -13/17} 2400 -440 0 0 0.3 0.3 {}
L 4 2400 -405 2720 -405 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -330 0 0 {name=M22 L=11.4 W=8 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -360 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 -330 0 0 {name=l86 lab=VBA}
C {lab_pin.sym} 2420 -300 0 1 {name=l87 lab=fbn_p}
C {lab_pin.sym} 2420 -330 0 1 {name=l88 lab=VDD}
T {13 units, cancels the bias} 2460 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -210 0 0 {name=M23 L=2 W=4 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -240 0 1 {name=l89 lab=fbn_p}
C {lab_pin.sym} 2380 -210 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 2420 -180 0 1 {name=l91 lab=FBN}
C {lab_pin.sym} 2420 -210 0 1 {name=l92 lab=VDD}
T {VBPC cascode, W/L 2 for low VSG} 2460 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M24 L=11 W=0.7 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l93 lab=FBN}
C {lab_pin.sym} 2380 150 0 0 {name=l94 lab=IN}
C {lab_pin.sym} 2420 180 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l96 lab=VSS}
T {-13/17 of x, no cascode for compliance} 2460 135 0 0 0.18 0.18 {}
T {Ratios are unit counts (mult) over the input's units. Retune a coefficient by
editing the mult of every device in its output column.
VBN and VBP are not used. The class-A bias comes from VBA (1 uA unit in
bias_cgm). The nmos sinks on nref copy the replica, so they cancel
the pmos class-A bias that the input carries. The sinks that drive an
integrator input have no cascode, to keep its compliance low.
The VBPC cascodes run at a lower current density than the bus replica MP4
in bias_cgm, so their VSG is smaller and every pmos source under them keeps
50 mV over VDSAT at ss_cold: W/L 2 over the class-A sources, W/L 8 over the
W/L 0.5 pmos-side units.
FWDP carries -x3 and FWDN +x3, so I4 integrates -x3 and coef4
can drive IOUT from its input diode without the pmos side.} 0 260 0 0 0.25 0.25 {}
