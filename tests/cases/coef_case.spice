* coefficient mirror case: input 4 units, pmos side 2 into a 3-unit diode,
* FBP 9 units (+ 2/4 * 9/3 = 3/2), FBN 6 units (- 6/4), IOUT 5 units (+ 5/6)
.subckt coef_case VDD VSS IN FBP FBN IOUT VBN VBNC VBP VBPC
XM1 in_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1
+ mult=4 m=4
XM2 copy_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 mult=2 m=2
XM3 copy_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=3 m=3
XM4 fbp_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=9 m=9
XM5 fbn_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 mult=6 m=6
XM6 iout_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=5 m=5
.ends coef_case
