v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
subtractor.sch : regulated-input current subtractor and common-mode loop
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
T {---- input A: regulated (flipped-follower) input, copy to OUT ----} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {input; M2 holds IA near VDD - 0.25 V, so core M1 keeps its VDS} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=IA}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=GA}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VDD}
T {flipped follower: IA = VBPC + VSG2; matches M6} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M24 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=GA}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=VSS}
T {follower bias 0.25 Iu; cancels in IA - IB; matches M25} 1050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M3 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=XAO}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=VDD}
T {copy of IA, matches M1} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M4 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=XAO}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
T {cascode, matches M8} 90 210 0 0 0.2 0.2 {}
T {---- input B: regulated input, folded to a sink at OUT ----} -40 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M5 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 20 690 0 1 {name=l23 lab=IB}
C {lab_pin.sym} 20 660 0 1 {name=l24 lab=VDD}
T {input, matches M1} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 660 0 0 {name=M6 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l25 lab=IB}
C {lab_pin.sym} 460 660 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 500 690 0 1 {name=l27 lab=GB}
C {lab_pin.sym} 500 660 0 1 {name=l28 lab=VDD}
T {flipped follower, matches M2} 570 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M25 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l29 lab=GB}
C {lab_pin.sym} 940 660 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 980 690 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l32 lab=VSS}
T {follower bias, matches M24} 1050 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=M7 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1420 660 0 0 {name=l34 lab=GB}
C {lab_pin.sym} 1460 690 0 1 {name=l35 lab=XBO}
C {lab_pin.sym} 1460 660 0 1 {name=l36 lab=VDD}
T {copy of IB, matches M5} 1530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M8 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l37 lab=XBO}
C {lab_pin.sym} -20 880 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 20 910 0 1 {name=l39 lab=NB}
C {lab_pin.sym} 20 880 0 1 {name=l40 lab=VDD}
T {cascode, matches M4} 90 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 880 0 0 {name=M9 L=4 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 850 0 1 {name=l41 lab=YB}
C {lab_pin.sym} 460 880 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 500 910 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 500 880 0 1 {name=l44 lab=VSS}
T {nmos mirror input, quarter reference density at idle (M9 VDS at the 4.6 uA peak); matches M11} 570 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=M10 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 940 880 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 980 910 0 1 {name=l47 lab=YB}
C {lab_pin.sym} 980 880 0 1 {name=l48 lab=VSS}
T {VBNC cascode, matches M12} 1050 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=M11 L=4 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l49 lab=YO}
C {lab_pin.sym} 1420 880 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1460 910 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1460 880 0 1 {name=l52 lab=VSS}
T {sinks IB from OUT, matches M9} 1530 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M12 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=YO}
C {lab_pin.sym} 20 1100 0 1 {name=l56 lab=VSS}
T {VBNC cascode, matches M10} 90 1090 0 0 0.2 0.2 {}
T {---- common-mode loop, reference from VBA ----} -40 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l58 lab=GA}
C {lab_pin.sym} 20 1570 0 1 {name=l59 lab=X}
C {lab_pin.sym} 20 1540 0 1 {name=l60 lab=VDD}
T {senses (IA + Ib)/4} 90 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1540 0 0 {name=M14 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1510 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 460 1540 0 0 {name=l62 lab=GB}
C {lab_pin.sym} 500 1570 0 1 {name=l63 lab=X}
C {lab_pin.sym} 500 1540 0 1 {name=l64 lab=VDD}
T {senses (IB + Ib)/4} 570 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1540 0 0 {name=MA1 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 940 1540 0 0 {name=l66 lab=VBA}
C {lab_pin.sym} 980 1570 0 1 {name=l67 lab=NA}
C {lab_pin.sym} 980 1540 0 1 {name=l68 lab=VDD}
T {class-A reference 0.2 IA unit from VBA (unit W=8 L=2 made 4x longer)} 1050 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=MA2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l69 lab=NA}
C {lab_pin.sym} 1420 1540 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 1460 1570 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1460 1540 0 1 {name=l72 lab=VSS}
T {reference diode, matches M15 M22 M23 units} 1530 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M15 L=4 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l73 lab=X}
C {lab_pin.sym} -20 1760 0 0 {name=l74 lab=NA}
C {lab_pin.sym} 20 1790 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l76 lab=VSS}
T {4 units of MA2: IA idle about 1.9 uA at typical, IF2 = 2 IA at or over 3 uA at every corner (class A for the 1 uA peak of each core)} 90 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1760 0 0 {name=M17 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 1 {name=l77 lab=X}
C {lab_pin.sym} 460 1760 0 0 {name=l78 lab=X}
C {lab_pin.sym} 500 1790 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 500 1760 0 1 {name=l80 lab=VSS}
T {error diode} 570 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1760 0 0 {name=M18 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1730 0 1 {name=l81 lab=P}
C {lab_pin.sym} 940 1760 0 0 {name=l82 lab=X}
C {lab_pin.sym} 980 1790 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l84 lab=VSS}
T {matches M17} 1050 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1760 0 0 {name=M19 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1420 1760 0 0 {name=l86 lab=P}
C {lab_pin.sym} 1460 1790 0 1 {name=l87 lab=P}
C {lab_pin.sym} 1460 1760 0 1 {name=l88 lab=VDD}
T {low density, matches M20 M21} 1530 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M20 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l90 lab=P}
C {lab_pin.sym} 20 2010 0 1 {name=l91 lab=CMP}
C {lab_pin.sym} 20 1980 0 1 {name=l92 lab=VDD}
T {x2 sets loop gain 0.5 per input} 90 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1980 0 0 {name=M21 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1950 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 460 1980 0 0 {name=l94 lab=P}
C {lab_pin.sym} 500 2010 0 1 {name=l95 lab=CMN}
C {lab_pin.sym} 500 1980 0 1 {name=l96 lab=VDD}
T {x2 sets loop gain 0.5 per input} 570 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1980 0 0 {name=M22 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1950 0 1 {name=l97 lab=CMP}
C {lab_pin.sym} 940 1980 0 0 {name=l98 lab=NA}
C {lab_pin.sym} 980 2010 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 980 1980 0 1 {name=l100 lab=VSS}
T {cancels idle of M20: 2 units of MA2, sets the loop range (130 nA at 3 sigma)} 1050 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1980 0 0 {name=M23 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l101 lab=CMN}
C {lab_pin.sym} 1420 1980 0 0 {name=l102 lab=NA}
C {lab_pin.sym} 1460 2010 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1460 1980 0 1 {name=l104 lab=VSS}
T {cancels idle of M21, matches M22} 1530 1970 0 0 0.2 0.2 {}
