v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* bias_cgm.sch  constant-gm bias bus with start-up
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier core} 0 -90 0 0 0.35 0.35 {}
T {nmos reference} 0 450 0 0 0.35 0.35 {}
T {Cascode gate bias} 0 790 0 0 0.35 0.35 {}
T {pmos reference and temperature correction} 0 1130 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1370 0 0 {name=MPT1 L=4 W=6.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1340 0 1 {name=lMPT1s lab=VDD}
C {lab_pin.sym} 40 1370 0 0 {name=lMPT1g lab=PG}
C {lab_pin.sym} 80 1400 0 1 {name=lMPT1d lab=td}
C {lab_pin.sym} 80 1370 0 1 {name=lMPT1b lab=VDD}
T {0.43 of an Iu unit, feeds the VGS stack} 100 1415 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1370 0 0 {name=MNT1 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1340 0 1 {name=lMNT1d lab=td}
C {lab_pin.sym} 340 1370 0 0 {name=lMNT1g lab=td}
C {lab_pin.sym} 380 1400 0 1 {name=lMNT1s lab=ta}
C {lab_pin.sym} 380 1370 0 1 {name=lMNT1b lab=VSS}
T {wide and short: low VGS for MNT3 VDS at ss_cold} 400 1415 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1370 0 0 {name=MNT2 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1340 0 1 {name=lMNT2d lab=ta}
C {lab_pin.sym} 640 1370 0 0 {name=lMNT2g lab=ta}
C {lab_pin.sym} 680 1400 0 1 {name=lMNT2s lab=VSS}
C {lab_pin.sym} 680 1370 0 1 {name=lMNT2b lab=VSS}
T {matches MNT1} 700 1415 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1370 0 0 {name=MNT3 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1340 0 1 {name=lMNT3d lab=VBP}
C {lab_pin.sym} 940 1370 0 0 {name=lMNT3g lab=td}
C {lab_pin.sym} 980 1400 0 1 {name=lMNT3s lab=tr}
C {lab_pin.sym} 980 1370 0 1 {name=lMNT3b lab=VSS}
T {weak follower: tr = 2 VGS - VGS3 near 0.3 V, CTAT} 1000 1415 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1370 0 0 {name=RT1 W=0.35 L=840 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1340 0 1 {name=lRT1p lab=tr}
C {lab_pin.sym} 1260 1400 0 1 {name=lRT1m lab=VSS}
C {lab_pin.sym} 1240 1370 0 0 {name=lRT1b lab=VSS}
T {about 0.95 Mohm: sets the CTAT share (flat core w0 over temperature)} 1300 1415 0 0 0.15 0.15 {}
T {The core pair is in weak inversion, but its gm/ID falls much less than 1/T, so a PTAT tail makes w0 rise with T.
MNT3 sinks tr/RT1, which falls with T, into the VBP diode beside the 0.65 x 2 Iu copy of MN5.
MPT1 has the L of the Iu mirror and tracks it over temperature, so RT1 and MN5 alone set the mix.
The mix lifts the tail about 11% from -40 to 125 C, which holds core w0 within 2.6% over temperature at tt.} 1600 1160 0 0 0.15 0.15 {}
T {M1 replica} 0 1470 0 0 0.35 0.35 {}
T {Start-up and bus decoupling} 0 1810 0 0 0.35 0.35 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VBN}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VBNC}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VBPC}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VGG}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VBA}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=MP1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=pc1}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VDD}
T {W/L as W=8 L=2, four times the area: sets the spread of Iu} 100 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=pc2}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {diode side, matches MP1} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l9 lab=pc1}
C {lab_pin.sym} 640 0 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 680 30 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=VDD}
T {cascode, equal VSD} 700 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=pc2}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {cascode, wide-swing diode} 1000 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNC1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=VBNC}
C {lab_pin.sym} 1280 30 0 1 {name=l19 lab=nc1}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=VSS}
T {cascode unit} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNC2 L=1 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 1540 0 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 1580 30 0 1 {name=l23 lab=nc2}
C {lab_pin.sym} 1580 0 0 1 {name=l24 lab=VSS}
T {cascode, one per MN2 unit} 1600 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 200 0 0 {name=MN1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l25 lab=nc1}
C {lab_pin.sym} 40 200 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 80 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 80 200 0 1 {name=l28 lab=VSS}
T {wide, weak inversion, 40 um2} 100 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MN2 L=2 W=20 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l29 lab=nc2}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=ns}
C {lab_pin.sym} 380 200 0 1 {name=l32 lab=VSS}
T {K = 8, UT ln 8 across R1} 400 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 170 0 1 {name=l33 lab=ns}
C {lab_pin.sym} 660 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l35 lab=VSS}
T {about 150 kohm: Iu = 2 Icore, about 1.1 uA at typical (no bleed)} 700 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 540 0 0 {name=MP7 L=4 W=16 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 510 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 40 540 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 80 570 0 1 {name=l38 lab=pc7}
C {lab_pin.sym} 80 540 0 1 {name=l39 lab=VDD}
T {core current times 2} 100 585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 540 0 0 {name=MPC7 L=1 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l40 lab=pc7}
C {lab_pin.sym} 340 540 0 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 380 570 0 1 {name=l42 lab=VBN}
C {lab_pin.sym} 380 540 0 1 {name=l43 lab=VDD}
T {cascode} 400 585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 540 0 0 {name=MNC8 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 510 0 1 {name=l44 lab=VBN}
C {lab_pin.sym} 640 540 0 0 {name=l45 lab=VBNC}
C {lab_pin.sym} 680 570 0 1 {name=l46 lab=nc8}
C {lab_pin.sym} 680 540 0 1 {name=l47 lab=VSS}
T {reference cascode} 700 585 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=MN8 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l48 lab=nc8}
C {lab_pin.sym} 940 540 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 980 570 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 980 540 0 1 {name=l51 lab=VSS}
T {reference nmos, defines VBN} 1000 585 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 880 0 0 {name=MP3 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 850 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 40 880 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 80 910 0 1 {name=l57 lab=VBNC}
C {lab_pin.sym} 80 880 0 1 {name=l58 lab=VDD}
T {core current: a cascode bias needs no more} 100 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MN3A L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l59 lab=VBNC}
C {lab_pin.sym} 340 880 0 0 {name=l60 lab=VBNC}
C {lab_pin.sym} 380 910 0 1 {name=l61 lab=nb3a}
C {lab_pin.sym} 380 880 0 1 {name=l62 lab=VSS}
T {replica of W=2 L=1 cascode, two in series at half its current} 400 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 880 0 0 {name=MN3B L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 850 0 1 {name=lMN3Bd lab=nb3a}
C {lab_pin.sym} 640 880 0 0 {name=lMN3Bg lab=VBNC}
C {lab_pin.sym} 680 910 0 1 {name=lMN3Bs lab=nb3}
C {lab_pin.sym} 680 880 0 1 {name=lMN3Bb lab=VSS}
T {series unit} 700 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 880 0 0 {name=R3 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 850 0 1 {name=l63 lab=nb3}
C {lab_pin.sym} 960 910 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 940 880 0 0 {name=l65 lab=VSS}
T {0.2 V under cascode gate drop} 1000 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 850 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1260 910 0 1 {name=l67 lab=pb4}
C {lab_pin.sym} 1240 880 0 0 {name=l68 lab=VSS}
T {0.2 V above cascode gate drop} 1300 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=MP4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l69 lab=pb4}
C {lab_pin.sym} 1540 880 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 1580 910 0 1 {name=l71 lab=VBPC}
C {lab_pin.sym} 1580 880 0 1 {name=l72 lab=VDD}
T {replica of W=8 L=1 cascode} 1600 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 880 0 0 {name=MN4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 850 0 1 {name=l73 lab=VBPC}
C {lab_pin.sym} 1840 880 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1880 910 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1880 880 0 1 {name=l76 lab=VSS}
T {Iu sink} 1900 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1220 0 0 {name=MN5 L=4 W=1.31 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1190 0 1 {name=l77 lab=nc5}
C {lab_pin.sym} 40 1220 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 80 1250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 80 1220 0 1 {name=l80 lab=VSS}
T {0.65 of the 2 Iu copy, PTAT share of VBP} 100 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1220 0 0 {name=MNC5 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1190 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} 340 1220 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 380 1250 0 1 {name=l83 lab=nc5}
C {lab_pin.sym} 380 1220 0 1 {name=l84 lab=VSS}
T {cascode} 400 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1220 0 0 {name=MPC5 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1190 0 1 {name=l85 lab=pc5}
C {lab_pin.sym} 640 1220 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 680 1250 0 1 {name=l87 lab=VBP}
C {lab_pin.sym} 680 1220 0 1 {name=l88 lab=VDD}
T {cascode, wide-swing diode} 700 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1220 0 0 {name=MP5 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1190 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 940 1220 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 980 1250 0 1 {name=l91 lab=pc5}
C {lab_pin.sym} 980 1220 0 1 {name=l92 lab=VDD}
T {reference pmos, defines VBP} 1000 1265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1560 0 0 {name=MP6 L=2 W=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1530 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 40 1560 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 80 1590 0 1 {name=l95 lab=VGG}
C {lab_pin.sym} 80 1560 0 1 {name=l96 lab=VDD}
T {2 Iu units on VBP, no cascode: the source level follows the constant-gm current, lowest at ss_cold where the sense pair has least room} 100 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1560 0 0 {name=MN6 L=18 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1530 0 1 {name=l101 lab=VGG}
C {lab_pin.sym} 640 1560 0 0 {name=l102 lab=VGG}
C {lab_pin.sym} 680 1590 0 1 {name=l103 lab=ng6}
C {lab_pin.sym} 680 1560 0 1 {name=l104 lab=VSS}
T {same size as core M1: VGG = source level + VGS1 at 2 VBA units} 700 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 1560 0 0 {name=R6 W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1530 0 1 {name=l105 lab=ng6}
C {lab_pin.sym} 960 1590 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 940 1560 0 0 {name=l107 lab=VSS}
T {core source level 2 IA R6: 0.45 V at ss_cold, 0.7 V at ff_hot (IN floor, pair ceiling)} 1000 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1900 0 0 {name=MS1[39:0] L=20 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1870 0 1 {name=l108 lab=VDD,u[39:1]}
C {lab_pin.sym} 40 1900 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 80 1930 0 1 {name=l110 lab=u[39:1],st}
C {lab_pin.sym} 80 1900 0 1 {name=l111 lab=VDD}
T {always-on pull-up, 40 in series: 9 to 29 nA, gated by no bus} 100 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1900 0 0 {name=MS2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1870 0 1 {name=l112 lab=st}
C {lab_pin.sym} 340 1900 0 0 {name=l113 lab=VBNC}
C {lab_pin.sym} 380 1930 0 1 {name=l114 lab=s3}
C {lab_pin.sym} 380 1900 0 1 {name=l115 lab=VSS}
T {copy of MNC1: no current while the cascode bus is off} 400 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1900 0 0 {name=MS3 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1870 0 1 {name=l116 lab=s3}
C {lab_pin.sym} 640 1900 0 0 {name=l117 lab=NG}
C {lab_pin.sym} 680 1930 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 680 1900 0 1 {name=l119 lab=VSS}
T {copy of MN1: beats the pull-up only while the core carries current} 700 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1900 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1870 0 1 {name=l120 lab=PG}
C {lab_pin.sym} 940 1900 0 0 {name=l121 lab=st}
C {lab_pin.sym} 980 1930 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 980 1900 0 1 {name=l123 lab=VSS}
T {kick, core pmos} 1000 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1900 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 1 {name=l124 lab=VBPC}
C {lab_pin.sym} 1240 1900 0 0 {name=l125 lab=st}
C {lab_pin.sym} 1280 1930 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1280 1900 0 1 {name=l127 lab=VSS}
T {kick, pmos cascodes} 1300 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1900 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1540 1900 0 0 {name=l129 lab=st}
C {lab_pin.sym} 1580 1930 0 1 {name=l130 lab=VBNC}
C {lab_pin.sym} 1580 1900 0 1 {name=l131 lab=VSS}
T {kick, nmos cascodes} 1600 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 2100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 2070 0 1 {name=l132 lab=VBN}
C {lab_pin.sym} 60 2130 0 1 {name=l133 lab=VSS}
T {1 pF} 100 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2100 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 2070 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 360 2130 0 1 {name=l135 lab=VBP}
T {1 pF} 400 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2100 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l136 lab=st}
C {lab_pin.sym} 660 2130 0 1 {name=l137 lab=VDD}
T {0.2 pF: lifts st with every supply ramp, so the kick fires at once} 700 2145 0 0 0.15 0.15 {}
T {Class-A reference} 0 2200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2300 0 0 {name=MP8 L=4 W=19 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2270 0 1 {name=lMP8d lab=VDD}
C {lab_pin.sym} 40 2300 0 0 {name=lMP8g lab=VBA}
C {lab_pin.sym} 80 2330 0 1 {name=lMP8s lab=pc8}
C {lab_pin.sym} 80 2300 0 1 {name=lMP8b lab=VDD}
T {class-A unit of in_stage, defines VBA; W=19 gives the VSG that the long VBA copies are sized for} 100 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2300 0 0 {name=MPC8 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2270 0 1 {name=lMPC8d lab=pc8}
C {lab_pin.sym} 340 2300 0 0 {name=lMPC8g lab=VBPC}
C {lab_pin.sym} 380 2330 0 1 {name=lMPC8s lab=VBA}
C {lab_pin.sym} 380 2300 0 1 {name=lMPC8b lab=VDD}
T {cascode, wide-swing diode} 400 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2300 0 0 {name=MA2 L=1 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2270 0 1 {name=lMA2d lab=VBA}
C {lab_pin.sym} 640 2300 0 0 {name=lMA2g lab=GA}
C {lab_pin.sym} 680 2330 0 1 {name=lMA2s lab=sa}
C {lab_pin.sym} 680 2300 0 1 {name=lMA2b lab=VSS}
T {wide, weak inversion: PTAT share of delta VGS} 700 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 2300 0 0 {name=RA W=0.35 L=159.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 2270 0 1 {name=lRAa lab=sa}
C {lab_pin.sym} 960 2330 0 1 {name=lRAb lab=VSS}
C {lab_pin.sym} 940 2300 0 0 {name=lRAw lab=VSS}
T {delta VGS over RA sets 1 uA} 1000 2345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2500 0 0 {name=MP9 L=4 W=9.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2470 0 1 {name=lMP9d lab=VDD}
C {lab_pin.sym} 40 2500 0 0 {name=lMP9g lab=VBA}
C {lab_pin.sym} 80 2530 0 1 {name=lMP9s lab=pc9}
C {lab_pin.sym} 80 2500 0 1 {name=lMP9b lab=VDD}
T {half unit at the unit's L, MA1 at 0.5 uA saves supply} 100 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2500 0 0 {name=MPC9 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2470 0 1 {name=lMPC9d lab=pc9}
C {lab_pin.sym} 340 2500 0 0 {name=lMPC9g lab=VBPC}
C {lab_pin.sym} 380 2530 0 1 {name=lMPC9s lab=GA}
C {lab_pin.sym} 380 2500 0 1 {name=lMPC9b lab=VDD}
T {cascode} 400 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2500 0 0 {name=MA1A L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2470 0 1 {name=lMA1Ad lab=GA}
C {lab_pin.sym} 640 2500 0 0 {name=lMA1Ag lab=GA}
C {lab_pin.sym} 680 2530 0 1 {name=lMA1As lab=a1}
C {lab_pin.sym} 680 2500 0 1 {name=lMA1Ab lab=VSS}
T {24 x 24 units W=1 L=0.18: the short unit's corner shift offsets RA, 576 units cut its mismatch 24 times} 700 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2500 0 0 {name=MA1B L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2470 0 1 {name=lMA1Bd lab=a1}
C {lab_pin.sym} 940 2500 0 0 {name=lMA1Bg lab=GA}
C {lab_pin.sym} 980 2530 0 1 {name=lMA1Bs lab=a2}
C {lab_pin.sym} 980 2500 0 1 {name=lMA1Bb lab=VSS}
T {series unit} 1000 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2500 0 0 {name=MA1C L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2470 0 1 {name=lMA1Cd lab=a2}
C {lab_pin.sym} 1240 2500 0 0 {name=lMA1Cg lab=GA}
C {lab_pin.sym} 1280 2530 0 1 {name=lMA1Cs lab=a3}
C {lab_pin.sym} 1280 2500 0 1 {name=lMA1Cb lab=VSS}
T {series unit} 1300 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2500 0 0 {name=MA1D L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2470 0 1 {name=lMA1Dd lab=a3}
C {lab_pin.sym} 1540 2500 0 0 {name=lMA1Dg lab=GA}
C {lab_pin.sym} 1580 2530 0 1 {name=lMA1Ds lab=a4}
C {lab_pin.sym} 1580 2500 0 1 {name=lMA1Db lab=VSS}
T {series unit} 1600 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2500 0 0 {name=MA1E L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 2470 0 1 {name=lMA1Ed lab=a4}
C {lab_pin.sym} 1840 2500 0 0 {name=lMA1Eg lab=GA}
C {lab_pin.sym} 1880 2530 0 1 {name=lMA1Es lab=a5}
C {lab_pin.sym} 1880 2500 0 1 {name=lMA1Eb lab=VSS}
T {series unit} 1900 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2500 0 0 {name=MA1F L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2470 0 1 {name=lMA1Fd lab=a5}
C {lab_pin.sym} 2140 2500 0 0 {name=lMA1Fg lab=GA}
C {lab_pin.sym} 2180 2530 0 1 {name=lMA1Fs lab=a6}
C {lab_pin.sym} 2180 2500 0 1 {name=lMA1Fb lab=VSS}
T {series unit} 2200 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2500 0 0 {name=MA1G L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2470 0 1 {name=lMA1Gd lab=a6}
C {lab_pin.sym} 2440 2500 0 0 {name=lMA1Gg lab=GA}
C {lab_pin.sym} 2480 2530 0 1 {name=lMA1Gs lab=a7}
C {lab_pin.sym} 2480 2500 0 1 {name=lMA1Gb lab=VSS}
T {series unit} 2500 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2500 0 0 {name=MA1H L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2470 0 1 {name=lMA1Hd lab=a7}
C {lab_pin.sym} 2740 2500 0 0 {name=lMA1Hg lab=GA}
C {lab_pin.sym} 2780 2530 0 1 {name=lMA1Hs lab=a8}
C {lab_pin.sym} 2780 2500 0 1 {name=lMA1Hb lab=VSS}
T {series unit} 2800 2545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2650 0 0 {name=MA1I L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2620 0 1 {name=lMA1Id lab=a8}
C {lab_pin.sym} 640 2650 0 0 {name=lMA1Ig lab=GA}
C {lab_pin.sym} 680 2680 0 1 {name=lMA1Is lab=a9}
C {lab_pin.sym} 680 2650 0 1 {name=lMA1Ib lab=VSS}
T {series unit} 700 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2650 0 0 {name=MA1J L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2620 0 1 {name=lMA1Jd lab=a9}
C {lab_pin.sym} 940 2650 0 0 {name=lMA1Jg lab=GA}
C {lab_pin.sym} 980 2680 0 1 {name=lMA1Js lab=a10}
C {lab_pin.sym} 980 2650 0 1 {name=lMA1Jb lab=VSS}
T {series unit} 1000 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2650 0 0 {name=MA1K L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2620 0 1 {name=lMA1Kd lab=a10}
C {lab_pin.sym} 1240 2650 0 0 {name=lMA1Kg lab=GA}
C {lab_pin.sym} 1280 2680 0 1 {name=lMA1Ks lab=a11}
C {lab_pin.sym} 1280 2650 0 1 {name=lMA1Kb lab=VSS}
T {series unit} 1300 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2650 0 0 {name=MA1L L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2620 0 1 {name=lMA1Ld lab=a11}
C {lab_pin.sym} 1540 2650 0 0 {name=lMA1Lg lab=GA}
C {lab_pin.sym} 1580 2680 0 1 {name=lMA1Ls lab=a12}
C {lab_pin.sym} 1580 2650 0 1 {name=lMA1Lb lab=VSS}
T {series unit} 1600 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2650 0 0 {name=MA1M L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 2620 0 1 {name=lMA1Md lab=a12}
C {lab_pin.sym} 1840 2650 0 0 {name=lMA1Mg lab=GA}
C {lab_pin.sym} 1880 2680 0 1 {name=lMA1Ms lab=a13}
C {lab_pin.sym} 1880 2650 0 1 {name=lMA1Mb lab=VSS}
T {series unit} 1900 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2650 0 0 {name=MA1N L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2620 0 1 {name=lMA1Nd lab=a13}
C {lab_pin.sym} 2140 2650 0 0 {name=lMA1Ng lab=GA}
C {lab_pin.sym} 2180 2680 0 1 {name=lMA1Ns lab=a14}
C {lab_pin.sym} 2180 2650 0 1 {name=lMA1Nb lab=VSS}
T {series unit} 2200 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2650 0 0 {name=MA1O L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2620 0 1 {name=lMA1Od lab=a14}
C {lab_pin.sym} 2440 2650 0 0 {name=lMA1Og lab=GA}
C {lab_pin.sym} 2480 2680 0 1 {name=lMA1Os lab=a15}
C {lab_pin.sym} 2480 2650 0 1 {name=lMA1Ob lab=VSS}
T {series unit} 2500 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2650 0 0 {name=MA1P L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2620 0 1 {name=lMA1Pd lab=a15}
C {lab_pin.sym} 2740 2650 0 0 {name=lMA1Pg lab=GA}
C {lab_pin.sym} 2780 2680 0 1 {name=lMA1Ps lab=a16}
C {lab_pin.sym} 2780 2650 0 1 {name=lMA1Pb lab=VSS}
T {series unit} 2800 2695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2800 0 0 {name=MA1Q L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2770 0 1 {name=lMA1Qd lab=a16}
C {lab_pin.sym} 640 2800 0 0 {name=lMA1Qg lab=GA}
C {lab_pin.sym} 680 2830 0 1 {name=lMA1Qs lab=a17}
C {lab_pin.sym} 680 2800 0 1 {name=lMA1Qb lab=VSS}
T {series unit} 700 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2800 0 0 {name=MA1R L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=lMA1Rd lab=a17}
C {lab_pin.sym} 940 2800 0 0 {name=lMA1Rg lab=GA}
C {lab_pin.sym} 980 2830 0 1 {name=lMA1Rs lab=a18}
C {lab_pin.sym} 980 2800 0 1 {name=lMA1Rb lab=VSS}
T {series unit} 1000 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2800 0 0 {name=MA1S L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=lMA1Sd lab=a18}
C {lab_pin.sym} 1240 2800 0 0 {name=lMA1Sg lab=GA}
C {lab_pin.sym} 1280 2830 0 1 {name=lMA1Ss lab=a19}
C {lab_pin.sym} 1280 2800 0 1 {name=lMA1Sb lab=VSS}
T {series unit} 1300 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2800 0 0 {name=MA1T L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=lMA1Td lab=a19}
C {lab_pin.sym} 1540 2800 0 0 {name=lMA1Tg lab=GA}
C {lab_pin.sym} 1580 2830 0 1 {name=lMA1Ts lab=a20}
C {lab_pin.sym} 1580 2800 0 1 {name=lMA1Tb lab=VSS}
T {series unit} 1600 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2800 0 0 {name=MA1U L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 2770 0 1 {name=lMA1Ud lab=a20}
C {lab_pin.sym} 1840 2800 0 0 {name=lMA1Ug lab=GA}
C {lab_pin.sym} 1880 2830 0 1 {name=lMA1Us lab=a21}
C {lab_pin.sym} 1880 2800 0 1 {name=lMA1Ub lab=VSS}
T {series unit} 1900 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2800 0 0 {name=MA1V L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2770 0 1 {name=lMA1Vd lab=a21}
C {lab_pin.sym} 2140 2800 0 0 {name=lMA1Vg lab=GA}
C {lab_pin.sym} 2180 2830 0 1 {name=lMA1Vs lab=a22}
C {lab_pin.sym} 2180 2800 0 1 {name=lMA1Vb lab=VSS}
T {series unit} 2200 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2800 0 0 {name=MA1W L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2770 0 1 {name=lMA1Wd lab=a22}
C {lab_pin.sym} 2440 2800 0 0 {name=lMA1Wg lab=GA}
C {lab_pin.sym} 2480 2830 0 1 {name=lMA1Ws lab=a23}
C {lab_pin.sym} 2480 2800 0 1 {name=lMA1Wb lab=VSS}
T {series unit} 2500 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2800 0 0 {name=MA1X L=0.18 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2770 0 1 {name=lMA1Xd lab=a23}
C {lab_pin.sym} 2740 2800 0 0 {name=lMA1Xg lab=GA}
C {lab_pin.sym} 2780 2830 0 1 {name=lMA1Xs lab=VSS}
C {lab_pin.sym} 2780 2800 0 1 {name=lMA1Xb lab=VSS}
T {series unit} 2800 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2300 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2270 0 1 {name=lC3a lab=VDD}
C {lab_pin.sym} 1260 2330 0 1 {name=lC3b lab=VBA}
T {1 pF} 1300 2345 0 0 0.15 0.15 {}
T {Class-A start-up} 0 2950 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3050 0 0 {name=MS7 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 3020 0 1 {name=lMS7d lab=VDD}
C {lab_pin.sym} 40 3050 0 0 {name=lMS7g lab=VBP}
C {lab_pin.sym} 80 3080 0 1 {name=lMS7s lab=st1}
C {lab_pin.sym} 80 3050 0 1 {name=lMS7b lab=VDD}
T {weak pull-up from VBP} 100 3095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3050 0 0 {name=MS8 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3020 0 1 {name=lMS8d lab=sta}
C {lab_pin.sym} 340 3050 0 0 {name=lMS8g lab=GA}
C {lab_pin.sym} 380 3080 0 1 {name=lMS8s lab=VSS}
C {lab_pin.sym} 380 3050 0 1 {name=lMS8b lab=VSS}
T {L=5: pulls the class-A bus down at a rate
that lands it near its point; released once
GA is up} 400 3095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3050 0 0 {name=MS9 L=5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3020 0 1 {name=lMS9d lab=VBA}
C {lab_pin.sym} 640 3050 0 0 {name=lMS9g lab=sta}
C {lab_pin.sym} 680 3080 0 1 {name=lMS9s lab=VSS}
C {lab_pin.sym} 680 3050 0 1 {name=lMS9b lab=VSS}
T {kick, class-A diode} 700 3095 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3050 0 0 {name=MS10 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3020 0 1 {name=lMS10d lab=st1}
C {lab_pin.sym} 940 3050 0 0 {name=lMS10g lab=VBP}
C {lab_pin.sym} 980 3080 0 1 {name=lMS10s lab=sta}
C {lab_pin.sym} 980 3050 0 1 {name=lMS10b lab=VDD}
T {in series, start-up current under 50 nA} 1000 3095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3050 0 0 {name=MS11 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3020 0 1 {name=lMS11t lab=VBP}
C {lab_pin.sym} 1240 3050 0 0 {name=lMS11g lab=st}
C {lab_pin.sym} 1280 3080 0 1 {name=lMS11b lab=VSS}
C {lab_pin.sym} 1280 3050 0 1 {name=lMS11w lab=VSS}
T {kick, VBP bus} 1300 3095 0 0 0.15 0.15 {}
