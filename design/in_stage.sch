v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* in_stage.sch  filter input and balanced copy
* ------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Input follower, holds IIN} 0 -90 0 0 0.35 0.35 {}
T {Replica follower, drives VCM} 0 250 0 0 0.35 0.35 {}
T {OUTN copy, -u} 0 590 0 0 0.35 0.35 {}
T {OUTP copy, +u} 0 930 0 0 0.35 0.35 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=IIN}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VCM}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VBNC}
C {iopin.sym} -300 40 0 0 {name=p9 lab=VBP}
C {iopin.sym} -300 70 0 0 {name=p10 lab=VBPC}
C {iopin.sym} -300 100 0 0 {name=p11 lab=VBA}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=MPI L=4 W=19 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=VBA}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=pi}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VDD}
T {three VBA units (W=19 L=4, as MP8), 1.5 x 2 uA peak} 100 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPIC L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=pi}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=AI}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {cascode} 400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MCI L=1 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l9 lab=AI}
C {lab_pin.sym} 640 0 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 680 30 0 1 {name=l11 lab=IIN}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=VSS}
T {narrow common gate, lowers IIN to keep its own VDS when hot} 700 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MSI L=8 W=16 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=IIN}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AI}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {sink, W/L 2 for VDSAT at ss_cold, long for low gds} 1000 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CI model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=AI}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=VSS}
T {2 pF, phase margin with 2 pF source} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 340 0 0 {name=MPM L=4 W=19 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 310 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 40 340 0 0 {name=l20 lab=VBA}
C {lab_pin.sym} 80 370 0 1 {name=l21 lab=pm}
C {lab_pin.sym} 80 340 0 1 {name=l22 lab=VDD}
T {three VBA units (W=19 L=4, as MP8), 1.5 x 2 uA peak} 100 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 340 0 0 {name=MPMC L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 310 0 1 {name=l23 lab=pm}
C {lab_pin.sym} 340 340 0 0 {name=l24 lab=VBPC}
C {lab_pin.sym} 380 370 0 1 {name=l25 lab=AM}
C {lab_pin.sym} 380 340 0 1 {name=l26 lab=VDD}
T {cascode} 400 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 340 0 0 {name=MCM L=1 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 310 0 1 {name=l27 lab=AM}
C {lab_pin.sym} 640 340 0 0 {name=l28 lab=VBNC}
C {lab_pin.sym} 680 370 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 680 340 0 1 {name=l30 lab=VSS}
T {narrow common gate, lowers IIN to keep its own VDS when hot} 700 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 340 0 0 {name=MSM L=8 W=16 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 310 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 940 340 0 0 {name=l32 lab=AM}
C {lab_pin.sym} 980 370 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 980 340 0 1 {name=l34 lab=VSS}
T {sink, W/L 2 for VDSAT at ss_cold, long for low gds} 1000 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 340 0 0 {name=CM model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l35 lab=AM}
C {lab_pin.sym} 1260 370 0 1 {name=l36 lab=VSS}
T {2 pF, phase margin with 2 pF source} 1300 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 680 0 0 {name=MPN L=4 W=19 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 650 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 40 680 0 0 {name=l38 lab=VBA}
C {lab_pin.sym} 80 710 0 1 {name=l39 lab=pn}
C {lab_pin.sym} 80 680 0 1 {name=l40 lab=VDD}
T {three VBA units cancel the bias, area against offset} 100 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 680 0 0 {name=MPNC L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 650 0 1 {name=l41 lab=pn}
C {lab_pin.sym} 340 680 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 380 710 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 380 680 0 1 {name=l44 lab=VDD}
T {cascode} 400 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 680 0 0 {name=MNN L=8 W=16 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 650 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 940 680 0 0 {name=l50 lab=AI}
C {lab_pin.sym} 980 710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 980 680 0 1 {name=l52 lab=VSS}
T {copy of the sink, no cascode: IN of I1 is too low for one} 1000 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1020 0 0 {name=MPP L=4 W=19 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 990 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 40 1020 0 0 {name=l54 lab=VBA}
C {lab_pin.sym} 80 1050 0 1 {name=l55 lab=pp}
C {lab_pin.sym} 80 1020 0 1 {name=l56 lab=VDD}
T {three VBA units cancel the bias, area against offset} 100 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1020 0 0 {name=MPPC L=1 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l57 lab=pp}
C {lab_pin.sym} 340 1020 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 380 1050 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 380 1020 0 1 {name=l60 lab=VDD}
T {cascode} 400 1065 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1020 0 0 {name=MNP L=8 W=16 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 940 1020 0 0 {name=l66 lab=AM}
C {lab_pin.sym} 980 1050 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 980 1020 0 1 {name=l68 lab=VSS}
T {copy of the sink, no cascode: IN of I1 is too low for one} 1000 1065 0 0 0.15 0.15 {}
