* coefficient mirror case with uncascoded sinks on the pins: input 6 units,
* FBP an nmos copy of 9 units (- 9/6), FBN a pmos copy through 3 units into a
* 4-unit diode with 8 output units (+ 3/6 * 8/4 = +1)
.subckt coef_uncascoded VDD VSS IN FBP FBN
XM1 in_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=0.7 nf=1 mult=6 m=6
XM2 copy_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=0.7 nf=1 mult=3 m=3
XM3 copy_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=4 m=4
XM4 FBP IN VSS VSS sky130_fd_pr__nfet_01v8 L=11 W=0.7 nf=1 mult=9 m=9
XM5 fbn_p pgate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 mult=8 m=8
XM6 FBN VBPC fbn_p VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=8 m=8
.ends coef_uncascoded
