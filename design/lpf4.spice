* ------------------------------------------------------------------------------
* lpf4.spice : fourth-order Butterworth current-mode low-pass filter
* ------------------------------------------------------------------------------
* Section A (Q 0.541) is I1 and I2, section B (Q 1.307) is I3 and I4. int_bal
* inverts, so the local copy d*x goes to the same-named input and the loop copy
* from the second integrator goes to the swapped inputs: both loops are negative.

.subckt lpf4 VDD VSS IIN VCM IOUT

* ------------------------------------------------------------------------------
* Bias and input
* ------------------------------------------------------------------------------
xbias  VDD VSS VBN VBNC VBP VBPC VGG VBA                 bias_cgm
xin    VDD VSS IIN VCM i1p i1n VBN VBNC VBP VBPC VBA     in_stage

* ------------------------------------------------------------------------------
* Section A
* ------------------------------------------------------------------------------
xi1    VDD VSS i1p i1n x1 VBN VBNC VBP VBPC VGG VBA      int_bal
xc1    VDD VSS x1 i2p i2n i1p i1n VBN VBNC VBP VBPC VBA  coef1
xi2    VDD VSS i2p i2n x2 VBN VBNC VBP VBPC VGG VBA      int_bal
xc2    VDD VSS x2 i3p i3n i1n i1p VBN VBNC VBP VBPC VBA  coef2

* ------------------------------------------------------------------------------
* Section B
* ------------------------------------------------------------------------------
xi3    VDD VSS i3p i3n x3 VBN VBNC VBP VBPC VGG VBA      int_bal
xc3    VDD VSS x3 i4p i4n i3p i3n VBN VBNC VBP VBPC VBA  coef3
xi4    VDD VSS i4p i4n x4 VBN VBNC VBP VBPC VGG VBA      int_bal
xc4    VDD VSS x4 IOUT i3n i3p VBN VBNC VBP VBPC VBA     coef4

* ------------------------------------------------------------------------------
* Estimated wire loads between cells
* ------------------------------------------------------------------------------
cw_iin   IIN   VSS  20f
cw_vcm   VCM   VSS  20f
cw_iout  IOUT  VSS  20f
cw_i1p   i1p   VSS  20f
cw_i1n   i1n   VSS  20f
cw_i2p   i2p   VSS  20f
cw_i2n   i2n   VSS  20f
cw_i3p   i3p   VSS  20f
cw_i3n   i3n   VSS  20f
cw_i4p   i4p   VSS  20f
cw_i4n   i4n   VSS  20f
cw_x1    x1    VSS  20f
cw_x2    x2    VSS  20f
cw_x3    x3    VSS  20f
cw_x4    x4    VSS  20f
cw_vbn   VBN   VSS  20f
cw_vbnc  VBNC  VSS  20f
cw_vbp   VBP   VSS  20f
cw_vbpc  VBPC  VSS  20f
cw_vgg   VGG   VSS  20f
cw_vba   VBA   VSS  20f

.ends lpf4
