*-------------------------------------------------------------------------------
* int_bal.spice : balanced PSTI integrator, inverting
*-------------------------------------------------------------------------------
.subckt int_bal VDD VSS INP INN OUT VBN VBNC VBP VBPC VGG VBA

*-------------------------------------------------------------------------------
* Cores
*-------------------------------------------------------------------------------
XA VDD VSS INP IA VBN VBNC VBP VBPC VGG VBA psti_core
XB VDD VSS INN IB VBN VBNC VBP VBPC VGG VBA psti_core

*-------------------------------------------------------------------------------
* Subtractor and common-mode loop
*-------------------------------------------------------------------------------
* OUT sources IA - IB, and the loop returns its correction to both inputs.
XS VDD VSS IA IB OUT INP INN VBN VBNC VBP VBPC VBA subtractor

.ends int_bal
