v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
subtractor.sch : current subtractor and common-mode loop
------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IA}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=CMP}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=CMN}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VBPC}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VBA}
T {---- input A and its copy to OUT ----} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=XA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {half the reference density, lifts IA for core M1 headroom} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M2 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l5 lab=IA}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=XA}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VDD}
T {wide-swing cascode, VSD of M1 0.2 V} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l9 lab=XAO}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=IA}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=VDD}
T {copy of IA, matches M1} 1050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 lab=XAO}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=VDD}
T {cascode, matches M2} 1530 -10 0 0 0.2 0.2 {}
T {---- input B, folded to a sink at OUT ----} -40 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M5 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=XB}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VDD}
T {half the reference density, lifts IA for core M1 headroom} 90 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 340 0 0 {name=M6 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l21 lab=IB}
C {lab_pin.sym} 460 340 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 500 310 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 500 340 0 1 {name=l24 lab=VDD}
T {wide-swing cascode, matches M2} 570 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 340 0 0 {name=M7 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l25 lab=XBO}
C {lab_pin.sym} 940 340 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 980 310 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 980 340 0 1 {name=l28 lab=VDD}
T {copy of IB, matches M5} 1050 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 340 0 0 {name=M8 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 1420 340 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1460 310 0 1 {name=l31 lab=XBO}
C {lab_pin.sym} 1460 340 0 1 {name=l32 lab=VDD}
T {cascode, matches M6} 1530 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M9 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VSS}
T {VBN reference, 2 Iu} 90 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 0 0 {name=M10 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 460 560 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 500 590 0 1 {name=l39 lab=YB}
C {lab_pin.sym} 500 560 0 1 {name=l40 lab=VSS}
T {VBNC cascode} 570 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=M11 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l41 lab=YO}
C {lab_pin.sym} 940 560 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 980 590 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 980 560 0 1 {name=l44 lab=VSS}
T {sinks IB from OUT, matches M9} 1050 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 0 {name=M12 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1420 560 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 1460 590 0 1 {name=l47 lab=YO}
C {lab_pin.sym} 1460 560 0 1 {name=l48 lab=VSS}
T {VBNC cascode, matches M10} 1530 550 0 0 0.2 0.2 {}
T {---- common-mode loop ----} -40 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=IA}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VDD}
T {senses IA/4} 90 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=M14 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l53 lab=X}
C {lab_pin.sym} 460 900 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 500 870 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 500 900 0 1 {name=l56 lab=VDD}
T {senses IB/4} 570 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M15 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l57 lab=X}
C {lab_pin.sym} 940 900 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 980 930 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 900 0 1 {name=l60 lab=VSS}
T {reference Iu = (2 Iu + 2 Iu)/4} 1050 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=M16 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l61 lab=X}
C {lab_pin.sym} 1420 900 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1460 870 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1460 900 0 1 {name=l64 lab=VDD}
T {class A 0.2 Iu, reference made 4x longer} 1530 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M17 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l65 lab=X}
C {lab_pin.sym} -20 1120 0 0 {name=l66 lab=X}
C {lab_pin.sym} 20 1150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l68 lab=VSS}
T {error diode} 90 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1120 0 0 {name=M18 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l69 lab=P}
C {lab_pin.sym} 460 1120 0 0 {name=l70 lab=X}
C {lab_pin.sym} 500 1150 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 500 1120 0 1 {name=l72 lab=VSS}
T {matches M17} 570 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1120 0 0 {name=M19 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1150 0 1 {name=l73 lab=P}
C {lab_pin.sym} 940 1120 0 0 {name=l74 lab=P}
C {lab_pin.sym} 980 1090 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 980 1120 0 1 {name=l76 lab=VDD}
T {low density, matches M20 M21} 1050 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1120 0 0 {name=M20 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1150 0 1 {name=l77 lab=CMP}
C {lab_pin.sym} 1420 1120 0 0 {name=l78 lab=P}
C {lab_pin.sym} 1460 1090 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1460 1120 0 1 {name=l80 lab=VDD}
T {x2 sets loop gain 0.5 per input} 1530 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=M21 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l81 lab=CMN}
C {lab_pin.sym} -20 1340 0 0 {name=l82 lab=P}
C {lab_pin.sym} 20 1310 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1340 0 1 {name=l84 lab=VDD}
T {x2 sets loop gain 0.5 per input} 90 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1340 0 0 {name=M22 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1310 0 1 {name=l85 lab=CMP}
C {lab_pin.sym} 460 1340 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 500 1370 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 500 1340 0 1 {name=l88 lab=VSS}
T {cancels idle of M20, reference made 2.5x longer} 570 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1340 0 0 {name=M23 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1310 0 1 {name=l89 lab=CMN}
C {lab_pin.sym} 940 1340 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 980 1370 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 980 1340 0 1 {name=l92 lab=VSS}
T {cancels idle of M21, reference made 2.5x longer} 1050 1330 0 0 0.2 0.2 {}
