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
T {---- output and input devices ----} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VGG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long for low gms1 (noise), VGG replica size, 2 Iu idle} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSS}
T {gms2 about 17 uS, vDS2 near 120 mV at 2 uA} 570 -10 0 0 0.2 0.2 {}
T {---- level shifters ----} -40 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=D3}
C {lab_pin.sym} -20 340 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=VSS}
T {wide follower for low VGS, matches M4} 90 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 340 0 0 {name=M4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l13 lab=D4}
C {lab_pin.sym} 460 340 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 500 370 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 500 340 0 1 {name=l16 lab=VSS}
T {wide follower for low VGS, matches M3} 570 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 340 0 0 {name=M5 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 310 0 1 {name=l17 lab=S1}
C {lab_pin.sym} 940 340 0 0 {name=l18 lab=D3}
C {lab_pin.sym} 980 370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 980 340 0 1 {name=l20 lab=VSS}
T {sinks IB1 plus M1, 1.2 to 3.2 uA} 1050 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 340 0 0 {name=M6 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=l21 lab=S2}
C {lab_pin.sym} 1420 340 0 0 {name=l22 lab=D4}
C {lab_pin.sym} 1460 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1460 340 0 1 {name=l24 lab=VSS}
T {sinks IB1 plus IB2 plus input, 0.2 to 4.2 uA} 1530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M11 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l25 lab=D3}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=VDD}
T {IB1 0.2 Iu, reference made 4x longer} 90 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 560 0 0 {name=M12 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l29 lab=D4}
C {lab_pin.sym} 460 560 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 500 530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 500 560 0 1 {name=l32 lab=VDD}
T {IB1 0.2 Iu, reference made 4x longer} 570 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 560 0 0 {name=M13 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 590 0 1 {name=l33 lab=S2}
C {lab_pin.sym} 940 560 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 980 530 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 560 0 1 {name=l36 lab=VDD}
T {IB2 2 Iu, class A for 2 uA input with IB1} 1050 550 0 0 0.2 0.2 {}
T {---- sense pair and integrating capacitor ----} -40 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 20 870 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=VDD}
T {tail 0.2 Iu, reference made 4x longer} 90 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=M7 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l41 lab=PD}
C {lab_pin.sym} 460 900 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 500 870 0 1 {name=l43 lab=SA}
C {lab_pin.sym} 500 900 0 1 {name=l44 lab=SA}
T {200 um2 for offset, own well} 570 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=M8 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l45 lab=VC}
C {lab_pin.sym} 940 900 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 980 870 0 1 {name=l47 lab=SB}
C {lab_pin.sym} 980 900 0 1 {name=l48 lab=SB}
T {200 um2 for offset, own well} 1050 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 900 0 0 {name=R1 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 870 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 1440 930 0 1 {name=l50 lab=SA}
C {lab_pin.sym} 1420 900 0 0 {name=l51 lab=VSS}
T {0.6 Mohm degeneration, Gm tracks 1/R; L trims w0} 1530 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=R2 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l52 lab=TAIL}
C {lab_pin.sym} 0 1150 0 1 {name=l53 lab=SB}
C {lab_pin.sym} -20 1120 0 0 {name=l54 lab=VSS}
T {0.6 Mohm degeneration, Gm tracks 1/R; L trims w0} 90 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1120 0 0 {name=M9 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l55 lab=PD}
C {lab_pin.sym} 460 1120 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 500 1150 0 1 {name=l57 lab=N9}
C {lab_pin.sym} 500 1120 0 1 {name=l58 lab=VSS}
T {long load, small gate keeps the mirror pole high} 570 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=M10 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l59 lab=VC}
C {lab_pin.sym} 940 1120 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 980 1150 0 1 {name=l61 lab=N10}
C {lab_pin.sym} 980 1120 0 1 {name=l62 lab=VSS}
T {long load, small gate keeps the mirror pole high} 1050 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1120 0 0 {name=C1 model=cap_mim_m3_1 W=69.5 L=69.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1090 0 1 {name=l63 lab=VC}
C {lab_pin.sym} 1440 1150 0 1 {name=l64 lab=VSS}
T {9.95 pF, sets w0 with Gm (19.1 kHz filter)} 1530 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1340 0 0 {name=R3 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1310 0 1 {name=l90 lab=N9}
C {lab_pin.sym} 480 1370 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 460 1340 0 0 {name=l92 lab=VSS}
T {1.4 Mohm load degeneration, cuts load noise} 570 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1340 0 0 {name=R4 W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1310 0 1 {name=l93 lab=N10}
C {lab_pin.sym} 960 1370 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 940 1340 0 0 {name=l95 lab=VSS}
T {matches R3} 1050 1330 0 0 0.2 0.2 {}
