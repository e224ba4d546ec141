v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
psti_core.sch : PSTI integrator core
------------------------------------------------------------} -40 -250 0 0 0.4 0.4 {}
C {iopin.sym} -40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 840 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 150 0 1 {name=p3 lab=IN}
C {iopin.sym} 3320 150 0 0 {name=p4 lab=OUT}
C {iopin.sym} -40 -110 0 0 {name=p5 lab=VBN}
C {iopin.sym} 60 -110 0 0 {name=p6 lab=VBNC}
C {iopin.sym} 160 -110 0 0 {name=p7 lab=VBP}
C {iopin.sym} 260 -110 0 0 {name=p8 lab=VBPC}
C {iopin.sym} 360 -110 0 0 {name=p9 lab=VGG}
C {iopin.sym} 460 -110 0 0 {name=p10 lab=VBA}
C {sky130_fd_pr/nfet_01v8.sym} 3140 290 0 0 {name=M1 L=18 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit W=3 L=18: long for low gms1,
54 um2 against flicker noise;
matches replica MN6 in bias_cgm} 3240 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 290 0 0 {name=M2 L=18 W=3 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units of M1, gate VGG:
gms2 = 2 gms1 over T and process,
IF2 = 2 IA; linear} -20 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 290 0 0 {name=M3 L=0.5 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower, 8 units W=8 L=0.5: W/L 128
for low VGS, so VC stays 50 mV under M8's
saturation edge at ff_hot; gate area kept
small (RZ pole at VC); matches M4} 2240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 290 0 1 {name=M4 L=0.5 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {follower, matches M3} 675 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 540 0 1 {name=M5 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks IB1 plus M1,
0.2 to 4.4 uA} 2240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 540 0 0 {name=M6 L=2 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks IB1 plus IB2 plus
input, 0.2 to 4.4 uA} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 290 0 0 {name=M15 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {level shift: D3 = VGS5 + VGS15,
keeps M3 saturated at the M1
trough} 2875 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 290 0 1 {name=M16 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {level shift, matches M15} 165 232 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 1 {name=MC3 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOS cap on D3: dominant pole of
the follower loop (the shifter
adds a pole)} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MC4 L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOS cap on D4, matches MC3} 730 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 540 0 0 {name=M17 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shifter bias, 0.25 Iu (VBN
unit W=2 L=4 made 4x longer)} 2880 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 540 0 1 {name=M18 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shifter bias, matches M17} 165 482 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 100 0 0 {name=M11 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB1 0.2 Iu, reference
made 4x longer} 2620 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=M12 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB1 0.2 Iu,
reference made 4x
longer} 680 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M13 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB2 2 Iu, class A
for 2 uA input
with IB1} 1000 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 100 0 0 {name=M14 L=8 W=8.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail W=8.2 against the W=8 units: centres
the cutoff window over corners (about 19 kHz
at tt) with R1 R2 and C1} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 380 0 0 {name=M7 L=1.5 W=10 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {20 units W=10 L=1.5, 300 um2 for offset;
W/L 133 for low VSG (M14 VDS at ss_cold),
M3 M4 wide for M8 VDS at ff_hot; own well;
matches M8} 1540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 380 0 0 {name=M8 L=1.5 W=10 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M7} 1220 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 240 0 0 {name=R1 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
T {degeneration, sets w0 with the
tail current; matches R2} 1565 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 240 0 0 {name=R2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 1245 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 540 0 0 {name=M9 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load, small gate keeps the
mirror pole high; matches M10} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 540 0 1 {name=M10 L=10 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M9} 960 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 660 0 0 {name=R3 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
T {2.8 Mohm load degeneration, cuts
load noise (more lifts PD: M7 VDS
hot); matches R4} 1565 642 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 660 0 0 {name=R4 W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
T {matches R3} 1245 642 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 740 0 0 {name=C1a model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {integrating capacitor, 6 units of 27.2 x 27.2 um (about
9.2 pF, under the 10 pF ceiling); the unit size centres
the typical cutoff} 1910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1730 740 0 0 {name=C1b model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {unit of C1a} 1745 773 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 740 0 0 {name=C1c model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {unit of C1a} 1895 773 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 740 0 0 {name=C1d model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {unit of C1a} 2045 773 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 740 0 0 {name=C1e model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {unit of C1a} 2195 773 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2330 740 0 0 {name=C1f model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
T {unit of C1a} 2345 773 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 560 0 0 {name=RZ W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
T {phase-lead zero: RZ C1 cancels the load mirror's pole (R3
with the M9 M10 gates) and the wide followers' and pair's
loads, so the integrator keeps -90 deg through the cutoff} 1910 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 290 0 0 {name=l1 lab=VGG}
C {lab_pin.sym} 120 290 0 1 {name=l2 lab=VSS}
N -40 150 120 150 {lab=IN}
N 120 150 120 260 {lab=IN}
C {lab_pin.sym} 340 290 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 380 540 0 1 {name=l4 lab=VBN}
N 340 540 340 570 {lab=VSS}
N 340 260 340 0 {lab=VDD}
N 340 570 340 840 {lab=VSS}
C {lab_pin.sym} 560 100 0 0 {name=l5 lab=VBP}
N 600 100 600 70 {lab=VDD}
N 600 70 600 0 {lab=VDD}
C {lab_pin.sym} 600 290 0 0 {name=l6 lab=VSS}
N 600 540 600 570 {lab=VSS}
N 600 570 600 840 {lab=VSS}
N 600 130 600 200 {lab=D4}
N 600 200 600 225 {lab=D4}
N 600 225 600 260 {lab=D4}
N 600 225 400 225 {lab=D4}
N 400 225 400 290 {lab=D4}
N 400 290 380 290 {lab=D4}
C {lab_wire.sym} 600 250 0 0 {name=l7 sig_type=std_logic lab=D4}
N 720 170 720 200 {lab=VSS}
N 720 200 720 230 {lab=VSS}
C {lab_pin.sym} 720 170 0 1 {name=l8 lab=VSS}
N 600 200 680 200 {lab=D4}
N 340 320 340 460 {lab=G6}
N 340 460 340 510 {lab=G6}
N 340 460 540 460 {lab=G6}
N 540 460 540 540 {lab=G6}
N 540 540 560 540 {lab=G6}
C {lab_wire.sym} 500 460 0 0 {name=l9 sig_type=std_logic lab=G6}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=VBP}
N 920 100 920 70 {lab=VDD}
N 920 70 920 0 {lab=VDD}
N 120 320 120 380 {lab=S2}
N 120 380 600 380 {lab=S2}
N 600 320 600 380 {lab=S2}
N 600 380 600 510 {lab=S2}
N 600 380 920 380 {lab=S2}
N 920 130 920 380 {lab=S2}
C {lab_wire.sym} 880 380 0 0 {name=l11 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1420 100 0 0 {name=l12 lab=VBP}
N 1460 100 1460 70 {lab=VDD}
N 1460 70 1460 0 {lab=VDD}
C {lab_pin.sym} 1120 240 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1440 240 0 0 {name=l14 lab=VSS}
N 1140 210 1140 170 {lab=TAIL}
N 1140 170 1460 170 {lab=TAIL}
N 1460 170 1460 210 {lab=TAIL}
N 1460 130 1460 170 {lab=TAIL}
C {lab_wire.sym} 1210 170 0 0 {name=l15 sig_type=std_logic lab=TAIL}
N 1140 380 1140 350 {lab=SB}
N 1460 380 1460 350 {lab=SA}
N 1140 270 1140 350 {lab=SB}
N 1460 270 1460 350 {lab=SA}
C {lab_wire.sym} 1140 300 0 0 {name=l16 sig_type=std_logic lab=SB}
C {lab_wire.sym} 1460 300 0 0 {name=l17 sig_type=std_logic lab=SA}
N 920 380 1100 380 {lab=S2}
N 120 150 1370 150 {lab=IN}
N 1370 150 1370 380 {lab=IN}
N 1370 380 1420 380 {lab=IN}
C {lab_pin.sym} 1140 540 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1460 540 0 1 {name=l19 lab=VSS}
N 1460 410 1460 480 {lab=PD}
N 1460 480 1460 510 {lab=PD}
N 1460 480 1400 480 {lab=PD}
N 1400 480 1400 540 {lab=PD}
N 1400 540 1420 540 {lab=PD}
N 1180 540 1400 540 {lab=PD}
C {lab_wire.sym} 1430 480 0 0 {name=l20 sig_type=std_logic lab=PD}
N 1140 410 1140 440 {lab=VC}
N 1140 440 1140 510 {lab=VC}
C {lab_pin.sym} 1120 660 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1440 660 0 0 {name=l22 lab=VSS}
N 1140 570 1140 630 {lab=N10}
N 1460 570 1460 630 {lab=N9}
C {lab_wire.sym} 1140 610 0 0 {name=l23 sig_type=std_logic lab=N10}
C {lab_wire.sym} 1460 610 0 0 {name=l24 sig_type=std_logic lab=N9}
N 1140 690 1140 840 {lab=VSS}
N 1460 690 1460 840 {lab=VSS}
N 1140 440 660 440 {lab=VC}
N 660 440 660 290 {lab=VC}
N 660 290 640 290 {lab=VC}
C {lab_wire.sym} 1060 440 0 0 {name=l25 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1780 560 0 0 {name=l26 lab=VSS}
N 1140 440 1800 440 {lab=VC}
N 1800 440 1800 530 {lab=VC}
N 1580 680 1580 710 {lab=VZ}
N 1580 770 1580 840 {lab=VSS}
N 1730 680 1730 710 {lab=VZ}
N 1730 770 1730 840 {lab=VSS}
N 1580 680 1730 680 {lab=VZ}
N 1880 680 1880 710 {lab=VZ}
N 1880 770 1880 840 {lab=VSS}
N 1730 680 1880 680 {lab=VZ}
N 2030 680 2030 710 {lab=VZ}
N 2030 770 2030 840 {lab=VSS}
N 1880 680 2030 680 {lab=VZ}
N 2180 680 2180 710 {lab=VZ}
N 2180 770 2180 840 {lab=VSS}
N 2030 680 2180 680 {lab=VZ}
N 2330 680 2330 710 {lab=VZ}
N 2330 770 2330 840 {lab=VSS}
N 2180 680 2330 680 {lab=VZ}
N 1800 590 1800 680 {lab=VZ}
C {lab_wire.sym} 1880 680 0 0 {name=l27 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 2500 100 0 0 {name=l28 lab=VBP}
N 2540 100 2540 70 {lab=VDD}
N 2540 70 2540 0 {lab=VDD}
C {lab_pin.sym} 2540 290 0 1 {name=l29 lab=VSS}
N 2540 540 2540 570 {lab=VSS}
N 2540 570 2540 840 {lab=VSS}
N 1800 440 2480 440 {lab=VC}
N 2480 440 2480 290 {lab=VC}
N 2480 290 2500 290 {lab=VC}
N 2420 170 2420 200 {lab=VSS}
N 2420 200 2420 230 {lab=VSS}
C {lab_pin.sym} 2420 170 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2800 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2760 540 0 0 {name=l32 lab=VBN}
N 2800 540 2800 570 {lab=VSS}
N 2800 260 2800 0 {lab=VDD}
N 2800 570 2800 840 {lab=VSS}
N 2540 130 2540 200 {lab=D3}
N 2540 200 2540 225 {lab=D3}
N 2540 225 2540 250 {lab=D3}
N 2540 250 2540 260 {lab=D3}
N 2540 250 2380 250 {lab=D3}
N 2380 250 2380 560 {lab=D3}
N 2540 200 2460 200 {lab=D3}
N 2540 225 2740 225 {lab=D3}
N 2740 225 2740 290 {lab=D3}
N 2740 290 2760 290 {lab=D3}
C {lab_wire.sym} 2620 225 0 0 {name=l33 sig_type=std_logic lab=D3}
N 2800 320 2800 460 {lab=G5}
N 2800 460 2800 510 {lab=G5}
N 2800 460 2600 460 {lab=G5}
N 2600 460 2600 540 {lab=G5}
N 2600 540 2580 540 {lab=G5}
C {lab_wire.sym} 2670 460 0 0 {name=l34 sig_type=std_logic lab=G5}
C {lab_pin.sym} 3120 290 0 0 {name=l35 lab=VGG}
C {lab_pin.sym} 3160 290 0 1 {name=l36 lab=VSS}
N 2540 320 2540 380 {lab=S1}
N 2540 380 2540 510 {lab=S1}
N 2540 380 3160 380 {lab=S1}
N 3160 380 3160 320 {lab=S1}
C {lab_wire.sym} 2670 380 0 0 {name=l37 sig_type=std_logic lab=S1}
N 3160 260 3160 150 {lab=OUT}
N 3160 150 3320 150 {lab=OUT}
N -40 0 340 0 {lab=VDD}
N 340 0 600 0 {lab=VDD}
N 600 0 920 0 {lab=VDD}
N 920 0 1460 0 {lab=VDD}
N 1460 0 2540 0 {lab=VDD}
N 2540 0 2800 0 {lab=VDD}
N 2800 0 3300 0 {lab=VDD}
N -40 840 340 840 {lab=VSS}
N 340 840 600 840 {lab=VSS}
N 600 840 1140 840 {lab=VSS}
N 1140 840 1460 840 {lab=VSS}
N 1460 840 1580 840 {lab=VSS}
N 1580 840 1730 840 {lab=VSS}
N 1730 840 1880 840 {lab=VSS}
N 1880 840 2030 840 {lab=VSS}
N 2030 840 2180 840 {lab=VSS}
N 2180 840 2330 840 {lab=VSS}
N 2330 840 2540 840 {lab=VSS}
N 2540 840 2800 840 {lab=VSS}
N 2800 840 3300 840 {lab=VSS}
T {input device and input follower} 0 -55 0 0 0.35 0.35 {}
T {sense pair and load} 1080 -55 0 0 0.35 0.35 {}
T {integrating capacitor} 1800 -55 0 0 0.35 0.35 {}
T {output follower and output device} 2360 -55 0 0 0.35 0.35 {}
T {flipped followers: S1 = S2 = VC - VGS3} 680 455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 560 0 0 {name=MK L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up
pull-up of C1,
off once the
core runs} 2290 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 500 0 1 {name=l38 lab=VDD}
N 2420 500 2420 530 {lab=VDD}
C {lab_pin.sym} 2420 560 0 1 {name=l39 lab=VSS}
N 2420 590 2420 680 {lab=VZ}
N 2420 680 2330 680 {lab=VZ}
