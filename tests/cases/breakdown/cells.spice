* Test input for tests/test_breakdown.py: a few device lines of each cell,
* written here in the shapes of signoff's cells.spice (xschem netlists with
* continuation lines, Magic's extraction with nets named after the schematic).
.subckt bias_cgm VDD VSS VBN VBNC VBP VBPC VGG VBA
XMA1 GA GA VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=1 nf=1
+ mult=1 m=1
.ends
.subckt in_stage VDD VSS IIN VCM OUTP OUTN VBN VBNC VBP VBPC VBA
XMPI pi VBA VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 mult=3 m=3
XMSI IIN AI VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 mult=3 m=3
XCI AI VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
.ends
.subckt int_bal VDD VSS INP INN OUT VBN VBNC VBP VBPC VGG VBA
X0 xa_pd INP xa_sa xa_sa sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 xb_vc xb_s2 xb_sb xb_sb sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 xa_tail xa_sa VSS sky130_fd_pr__res_high_po_0p35 l=280
X3 INP xs_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8
X4 INN xs_na VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X5 xs_p xs_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8
X6 ia VGG xa_s1 VSS sky130_fd_pr__nfet_01v8 w=3 l=18
X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2
.ends
.subckt coef4 VDD VSS IN IOUT FBP FBN VBN VBNC VBP VBPC VBA
XM1 in_p VBA VDD VDD sky130_fd_pr__pfet_01v8 L=12 W=8 nf=1 mult=24 m=24
XM4 in_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=0.7 nf=1 mult=24 m=24
XM5 copy_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=8 m=8
XM12 ref_n nref VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 mult=3 m=3
XM13 iout_p VBA VDD VDD sky130_fd_pr__pfet_01v8 L=12 W=8 nf=1 mult=24 m=24
XM16 iout_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=0.7 nf=1 mult=24 m=24
XM20 fbn_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=24 m=24
XM22 FBN nref VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 mult=24 m=24
.ends
