v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
psti_core.sch : PSTI integrator core
------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VBNC}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VBPC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VGG}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VBA}
T {---- output and input devices (M2 = 2 units of M1, one gate VGG) ----} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=18 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VGG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit W=3 L=18: long for low gms1, 54 um2 against flicker noise; matches replica MN6 in bias_cgm} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2 L=18 W=3 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=VGG}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
T {2 units of M1, gate VGG: gms2 = 2 gms1 over T and process, IF2 = 2 IA; linear} 570 -10 0 0 0.2 0.2 {}
T {---- flipped followers: S1 = S2 = VC - VGS3 ----} -40 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M3 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=D3}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {follower, 4 units for low VGS: VC stays below the pair source (M8 VDS); matches M4} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 440 0 0 {name=M4 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 410 0 1 {name=l13 lab=D4}
C {lab_pin.sym} 460 440 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 500 470 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 500 440 0 1 {name=l16 lab=VSS}
T {follower, matches M3} 570 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=M5 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 940 440 0 0 {name=l18 lab=G5}
C {lab_pin.sym} 980 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l20 lab=VSS}
T {sinks IB1 plus M1, 0.2 to 4.4 uA} 1050 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M6 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l21 lab=S2}
C {lab_pin.sym} 1420 440 0 0 {name=l22 lab=G6}
C {lab_pin.sym} 1460 470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1460 440 0 1 {name=l24 lab=VSS}
T {sinks IB1 plus IB2 plus input, 0.2 to 4.4 uA} 1530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M15 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=D3}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=G5}
C {lab_pin.sym} 20 660 0 1 {name=l28 lab=VSS}
T {level shift: D3 = VGS5 + VGS15, keeps M3 saturated at the M1 trough} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 660 0 0 {name=M16 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 460 660 0 0 {name=l30 lab=D4}
C {lab_pin.sym} 500 690 0 1 {name=l31 lab=G6}
C {lab_pin.sym} 500 660 0 1 {name=l32 lab=VSS}
T {level shift, matches M15} 570 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MC3 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 940 660 0 0 {name=l34 lab=D3}
C {lab_pin.sym} 980 690 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l36 lab=VSS}
T {MOS cap on D3: dominant pole of the follower loop (the shifter adds a pole)} 1050 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MC4 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 660 0 0 {name=l38 lab=D4}
C {lab_pin.sym} 1460 690 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 660 0 1 {name=l40 lab=VSS}
T {MOS cap on D4, matches MC3} 1530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M17 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l41 lab=G5}
C {lab_pin.sym} -20 880 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 20 910 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l44 lab=VSS}
T {shifter bias, 0.25 Iu (VBN unit W=2 L=4 made 4x longer)} 90 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 880 0 0 {name=M18 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 850 0 1 {name=l45 lab=G6}
C {lab_pin.sym} 460 880 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 500 910 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 500 880 0 1 {name=l48 lab=VSS}
T {shifter bias, matches M17} 570 870 0 0 0.2 0.2 {}
T {---- current sources ----} -40 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M11 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 20 1350 0 1 {name=l51 lab=D3}
C {lab_pin.sym} 20 1320 0 1 {name=l52 lab=VDD}
T {IB1 0.2 Iu, reference made 4x longer} 90 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1320 0 0 {name=M12 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1290 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 460 1320 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 500 1350 0 1 {name=l55 lab=D4}
C {lab_pin.sym} 500 1320 0 1 {name=l56 lab=VDD}
T {IB1 0.2 Iu, reference made 4x longer} 570 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1320 0 0 {name=M13 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 940 1320 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 980 1350 0 1 {name=l59 lab=S2}
C {lab_pin.sym} 980 1320 0 1 {name=l60 lab=VDD}
T {IB2 2 Iu, class A for 2 uA input with IB1} 1050 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=M14 L=8 W=8.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 1320 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1460 1350 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 1460 1320 0 1 {name=l64 lab=VDD}
T {tail W=8.7 against the W=8 units: centres the cutoff window over corners (18.4 kHz at tt) with R1 R2 and C1} 1530 1310 0 0 0.2 0.2 {}
T {---- sense pair and integrating capacitor ----} -40 1650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M7 L=2 W=10 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l65 lab=SA}
C {lab_pin.sym} -20 1760 0 0 {name=l66 lab=IN}
C {lab_pin.sym} 20 1790 0 1 {name=l67 lab=PD}
C {lab_pin.sym} 20 1760 0 1 {name=l68 lab=SA}
T {10 units W=10 L=2, 200 um2 for offset; short and wide for low VSG (IN ceiling at ss_cold) against M8 VDS; own well; matches M8} 90 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1760 0 0 {name=M8 L=2 W=10 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 1 {name=l69 lab=SB}
C {lab_pin.sym} 460 1760 0 0 {name=l70 lab=S2}
C {lab_pin.sym} 500 1790 0 1 {name=l71 lab=VC}
C {lab_pin.sym} 500 1760 0 1 {name=l72 lab=SB}
T {matches M7} 570 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1760 0 0 {name=R1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1730 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 960 1790 0 1 {name=l74 lab=SA}
C {lab_pin.sym} 940 1760 0 0 {name=l75 lab=VSS}
T {degeneration, sets w0 with the tail current; matches R2} 1050 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1760 0 0 {name=R2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1730 0 1 {name=l76 lab=TAIL}
C {lab_pin.sym} 1440 1790 0 1 {name=l77 lab=SB}
C {lab_pin.sym} 1420 1760 0 0 {name=l78 lab=VSS}
T {matches R1} 1530 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M9 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l79 lab=PD}
C {lab_pin.sym} -20 1980 0 0 {name=l80 lab=PD}
C {lab_pin.sym} 20 2010 0 1 {name=l81 lab=N9}
C {lab_pin.sym} 20 1980 0 1 {name=l82 lab=VSS}
T {long load, small gate keeps the mirror pole high; matches M10} 90 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1980 0 0 {name=M10 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1950 0 1 {name=l83 lab=VC}
C {lab_pin.sym} 460 1980 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 500 2010 0 1 {name=l85 lab=N10}
C {lab_pin.sym} 500 1980 0 1 {name=l86 lab=VSS}
T {matches M9} 570 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1980 0 0 {name=R3 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1950 0 1 {name=l87 lab=N9}
C {lab_pin.sym} 960 2010 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 940 1980 0 0 {name=l89 lab=VSS}
T {2.8 Mohm load degeneration, cuts load noise (more lifts PD: M7 VDS hot); matches R4} 1050 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1980 0 0 {name=R4 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1950 0 1 {name=l90 lab=N10}
C {lab_pin.sym} 1440 2010 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1420 1980 0 0 {name=l92 lab=VSS}
T {matches R3} 1530 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C1a model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l93 lab=VZ}
C {lab_pin.sym} 0 2230 0 1 {name=l94 lab=VSS}
T {integrating capacitor, 6 units of 27.2 x 27.2 um (about 9.2 pF, under the 10 pF ceiling); the unit size centres the typical cutoff} 90 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2200 0 0 {name=C1b model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 2170 0 1 {name=l95 lab=VZ}
C {lab_pin.sym} 480 2230 0 1 {name=l96 lab=VSS}
T {unit of C1a} 570 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2200 0 0 {name=C1c model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 1 {name=l97 lab=VZ}
C {lab_pin.sym} 960 2230 0 1 {name=l98 lab=VSS}
T {unit of C1a} 1050 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2200 0 0 {name=C1d model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 2170 0 1 {name=l99 lab=VZ}
C {lab_pin.sym} 1440 2230 0 1 {name=l100 lab=VSS}
T {unit of C1a} 1530 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2420 0 0 {name=C1e model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 1 {name=l101 lab=VZ}
C {lab_pin.sym} 0 2450 0 1 {name=l102 lab=VSS}
T {unit of C1a} 90 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2420 0 0 {name=C1f model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 2390 0 1 {name=l103 lab=VZ}
C {lab_pin.sym} 480 2450 0 1 {name=l104 lab=VSS}
T {unit of C1a} 570 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 2420 0 0 {name=RZ W=0.35 L=65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2390 0 1 {name=l105 lab=VC}
C {lab_pin.sym} 960 2450 0 1 {name=l106 lab=VZ}
C {lab_pin.sym} 940 2420 0 0 {name=l107 lab=VSS}
T {phase-lead zero: RZ C1 cancels the load mirror's pole (R3 with the M9 M10 gates) so the integrator keeps -90 deg through the cutoff at every corner} 1050 2410 0 0 0.2 0.2 {}
