v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
subtractor.sch : regulated-input current subtractor and common-mode loop
------------------------------------------------------------} -40 -250 0 0 0.4 0.4 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 660 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 165 0 1 {name=p3 lab=IA}
C {iopin.sym} -40 40 0 1 {name=p4 lab=IB}
C {iopin.sym} 1460 350 0 0 {name=p5 lab=OUT}
C {iopin.sym} 3300 300 0 0 {name=p6 lab=CMP}
C {iopin.sym} 3300 360 0 0 {name=p7 lab=CMN}
C {iopin.sym} -40 -110 0 0 {name=p8 lab=VBN}
C {iopin.sym} 60 -110 0 0 {name=p9 lab=VBNC}
C {iopin.sym} 160 -110 0 0 {name=p10 lab=VBP}
C {iopin.sym} 260 -110 0 0 {name=p11 lab=VBPC}
C {iopin.sym} 360 -110 0 0 {name=p12 lab=VBA}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 1 {name=M1 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input; M2 holds IA near
VDD - 0.25 V, so core M1
keeps its VDS} 320 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 230 0 0 {name=M2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flipped follower:
IA = VBPC + VSG2; matches M6} 320 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 540 0 0 {name=M24 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower bias 0.25 Iu; cancels in
IA - IB; matches M25} 280 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=M3 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of IA, matches M1} 1380 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 230 0 0 {name=M4 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, matches M8} 1380 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 1 {name=M5 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input, matches M1} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 230 0 0 {name=M6 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flipped follower,
matches M2} 740 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=M25 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower bias, matches M24} 700 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M7 L=2 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of IB, matches M5} 1080 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 230 0 0 {name=M8 L=1 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, matches M4} 1080 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 540 0 1 {name=M9 L=4 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nmos mirror input, quarter
reference density at idle (M9
VDS at the 4.6 uA peak);
matches M11} 1115 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M10 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VBNC cascode,
matches M12} 1115 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 540 0 0 {name=M11 L=4 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks IB from OUT,
matches M9} 1380 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M12 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VBNC cascode, matches M10} 1380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 0 {name=M13 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {senses (IA + Ib)/4} 2020 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=M14 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {senses (IB + Ib)/4} 1780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 100 0 0 {name=MA1 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {class-A reference 0.2 IA
unit from VBA (unit W=8 L=2
made 4x longer)} 2560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 540 0 0 {name=MA2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference diode, matches
M15 M22 M23 units} 2560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 540 0 0 {name=M15 L=4 W=2.45 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 units of W=2.45 (4.9 MA2): IA idle
about 1.9 uA at typical, IF2 = 2 IA at
or over 3 uA at every corner (class A for
the 1 uA peak of each core); leaves about
0.1 uA in M17} 1660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 540 0 0 {name=M17 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {error diode} 2020 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 540 0 0 {name=M18 L=4 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 units of M17: common-mode loop
gain 3, settles the cores' common
mode within the start-up time} 2280 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 100 0 0 {name=M19 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low density,
matches M20 M21} 2280 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 100 0 0 {name=M20 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {x2 sets loop gain 0.5 per
input} 2860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 100 0 0 {name=M21 L=8 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {x2 sets loop gain 0.5 per
input} 3160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 540 0 0 {name=M22 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cancels idle of M20:
2 units of MA2, sets the
loop range (130 nA at
3 sigma)} 2860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 540 0 0 {name=M23 L=4 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cancels idle of M21,
matches M22} 3160 520 0 0 0.2 0.2 {}
N 200 100 200 70 {lab=VDD}
N 200 70 200 0 {lab=VDD}
C {lab_pin.sym} 160 230 0 0 {name=l1 lab=VBPC}
C {lab_pin.sym} 200 230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 160 540 0 0 {name=l3 lab=VBN}
N 200 540 200 570 {lab=VSS}
N 200 570 200 660 {lab=VSS}
N 200 130 200 165 {lab=IA}
N 200 165 200 200 {lab=IA}
N -40 165 200 165 {lab=IA}
N 200 260 200 310 {lab=GA}
N 200 310 200 510 {lab=GA}
N 200 310 300 310 {lab=GA}
N 300 310 300 100 {lab=GA}
N 300 100 240 100 {lab=GA}
C {lab_wire.sym} 360 310 0 0 {name=l4 sig_type=std_logic lab=GA}
N 620 100 620 70 {lab=VDD}
N 620 70 620 0 {lab=VDD}
C {lab_pin.sym} 580 230 0 0 {name=l5 lab=VBPC}
C {lab_pin.sym} 620 230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l7 lab=VBN}
N 620 540 620 570 {lab=VSS}
N 620 570 620 660 {lab=VSS}
N 620 130 620 165 {lab=IB}
N 620 165 620 200 {lab=IB}
N -40 40 500 40 {lab=IB}
N 500 40 500 165 {lab=IB}
N 500 165 620 165 {lab=IB}
N 620 260 620 275 {lab=GB}
N 620 275 620 510 {lab=GB}
N 620 275 720 275 {lab=GB}
N 720 275 720 100 {lab=GB}
N 720 100 660 100 {lab=GB}
C {lab_wire.sym} 780 275 0 0 {name=l8 sig_type=std_logic lab=GB}
N 1000 100 1000 70 {lab=VDD}
N 1000 70 1000 0 {lab=VDD}
C {lab_pin.sym} 960 230 0 0 {name=l9 lab=VBPC}
C {lab_pin.sym} 1000 230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 960 400 0 0 {name=l11 lab=VBNC}
C {lab_pin.sym} 1000 400 0 1 {name=l12 lab=VSS}
N 1000 540 1000 570 {lab=VSS}
N 1000 570 1000 660 {lab=VSS}
N 720 275 900 275 {lab=GB}
N 900 275 900 100 {lab=GB}
N 900 100 960 100 {lab=GB}
N 1000 130 1000 200 {lab=XBO}
N 1000 260 1000 320 {lab=NB}
N 1000 320 1000 370 {lab=NB}
N 1000 430 1000 510 {lab=YB}
N 1000 320 1100 320 {lab=NB}
N 1100 320 1100 540 {lab=NB}
N 1100 540 1040 540 {lab=NB}
C {lab_wire.sym} 1000 165 0 0 {name=l13 sig_type=std_logic lab=XBO}
C {lab_wire.sym} 1060 320 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_wire.sym} 1000 470 0 0 {name=l15 sig_type=std_logic lab=YB}
N 1300 100 1300 70 {lab=VDD}
N 1300 70 1300 0 {lab=VDD}
C {lab_pin.sym} 1260 230 0 0 {name=l16 lab=VBPC}
C {lab_pin.sym} 1300 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l18 lab=VBNC}
C {lab_pin.sym} 1300 400 0 1 {name=l19 lab=VSS}
N 1300 540 1300 570 {lab=VSS}
N 1300 570 1300 660 {lab=VSS}
N 300 310 1200 310 {lab=GA}
N 1200 310 1200 100 {lab=GA}
N 1200 100 1260 100 {lab=GA}
N 1300 130 1300 200 {lab=XAO}
N 1300 260 1300 350 {lab=OUT}
N 1300 350 1300 370 {lab=OUT}
N 1300 350 1460 350 {lab=OUT}
N 1300 430 1300 510 {lab=YO}
N 1100 540 1260 540 {lab=NB}
C {lab_wire.sym} 1300 165 0 0 {name=l20 sig_type=std_logic lab=XAO}
C {lab_wire.sym} 1300 470 0 0 {name=l21 sig_type=std_logic lab=YO}
N 1700 100 1700 70 {lab=VDD}
N 1700 70 1700 0 {lab=VDD}
N 1940 100 1940 70 {lab=VDD}
N 1940 70 1940 0 {lab=VDD}
N 900 275 1640 275 {lab=GB}
N 1640 275 1640 100 {lab=GB}
N 1640 100 1660 100 {lab=GB}
N 1200 310 1880 310 {lab=GA}
N 1880 310 1880 100 {lab=GA}
N 1880 100 1900 100 {lab=GA}
N 1700 130 1700 165 {lab=X}
N 1700 165 1940 165 {lab=X}
N 1940 165 1940 130 {lab=X}
N 1700 540 1700 570 {lab=VSS}
N 1700 570 1700 660 {lab=VSS}
N 1940 540 1940 570 {lab=VSS}
N 1940 570 1940 660 {lab=VSS}
N 1940 165 1940 460 {lab=X}
N 1940 460 1940 510 {lab=X}
N 1700 460 1880 460 {lab=X}
N 1880 460 1940 460 {lab=X}
N 1700 510 1700 460 {lab=X}
N 1880 460 1880 540 {lab=X}
N 1880 540 1900 540 {lab=X}
C {lab_wire.sym} 1940 240 0 0 {name=l22 sig_type=std_logic lab=X}
N 2200 100 2200 70 {lab=VDD}
N 2200 70 2200 0 {lab=VDD}
N 2200 540 2200 570 {lab=VSS}
N 2200 570 2200 660 {lab=VSS}
N 2200 130 2200 165 {lab=P}
N 2200 165 2200 510 {lab=P}
N 2200 165 2140 165 {lab=P}
N 2140 165 2140 100 {lab=P}
N 2140 100 2160 100 {lab=P}
N 1940 460 2140 460 {lab=X}
N 2140 460 2140 540 {lab=X}
N 2140 540 2160 540 {lab=X}
C {lab_wire.sym} 2200 300 0 0 {name=l23 sig_type=std_logic lab=P}
C {lab_pin.sym} 2440 100 0 0 {name=l24 lab=VBA}
N 2480 100 2480 70 {lab=VDD}
N 2480 70 2480 0 {lab=VDD}
N 2480 540 2480 570 {lab=VSS}
N 2480 570 2480 660 {lab=VSS}
N 2480 130 2480 480 {lab=NA}
N 2480 480 2480 510 {lab=NA}
N 2480 480 2420 480 {lab=NA}
N 2420 480 2420 540 {lab=NA}
N 2420 540 2420 610 {lab=NA}
N 2420 540 2440 540 {lab=NA}
N 2420 610 1640 610 {lab=NA}
N 1640 610 1640 540 {lab=NA}
N 1640 540 1660 540 {lab=NA}
C {lab_wire.sym} 2480 300 0 0 {name=l25 sig_type=std_logic lab=NA}
N 2780 100 2780 70 {lab=VDD}
N 2780 70 2780 0 {lab=VDD}
N 2780 540 2780 570 {lab=VSS}
N 2780 570 2780 660 {lab=VSS}
N 3080 100 3080 70 {lab=VDD}
N 3080 70 3080 0 {lab=VDD}
N 3080 540 3080 570 {lab=VSS}
N 3080 570 3080 660 {lab=VSS}
N 2140 100 2140 40 {lab=P}
N 2140 40 2720 40 {lab=P}
N 2720 40 2720 100 {lab=P}
N 2720 100 2740 100 {lab=P}
N 2720 40 3020 40 {lab=P}
N 3020 40 3020 100 {lab=P}
N 3020 100 3040 100 {lab=P}
N 2420 610 2720 610 {lab=NA}
N 2720 610 2720 540 {lab=NA}
N 2720 540 2740 540 {lab=NA}
N 2720 610 3020 610 {lab=NA}
N 3020 610 3020 540 {lab=NA}
N 3020 540 3040 540 {lab=NA}
N 2780 130 2780 300 {lab=CMP}
N 2780 300 2780 510 {lab=CMP}
N 3080 130 3080 360 {lab=CMN}
N 3080 360 3080 510 {lab=CMN}
N 2780 300 3300 300 {lab=CMP}
N 3080 360 3300 360 {lab=CMN}
N -40 0 200 0 {lab=VDD}
N 200 0 620 0 {lab=VDD}
N 620 0 1000 0 {lab=VDD}
N 1000 0 1300 0 {lab=VDD}
N 1300 0 1700 0 {lab=VDD}
N 1700 0 1940 0 {lab=VDD}
N 1940 0 2200 0 {lab=VDD}
N 2200 0 2480 0 {lab=VDD}
N 2480 0 2780 0 {lab=VDD}
N 2780 0 3080 0 {lab=VDD}
N 3080 0 3280 0 {lab=VDD}
N -40 660 200 660 {lab=VSS}
N 200 660 620 660 {lab=VSS}
N 620 660 1000 660 {lab=VSS}
N 1000 660 1300 660 {lab=VSS}
N 1300 660 1700 660 {lab=VSS}
N 1700 660 1940 660 {lab=VSS}
N 1940 660 2200 660 {lab=VSS}
N 2200 660 2480 660 {lab=VSS}
N 2480 660 2780 660 {lab=VSS}
N 2780 660 3080 660 {lab=VSS}
N 3080 660 3280 660 {lab=VSS}
T {regulated (flipped-follower) inputs} 0 -55 0 0 0.35 0.35 {}
T {copies: IA to OUT, IB folded to a sink at OUT} 880 -55 0 0 0.35 0.35 {}
T {common-mode loop, reference from VBA} 1640 -55 0 0 0.35 0.35 {}
