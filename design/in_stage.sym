v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------
* in_stage.sym  filter input and balanced copy
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
T {VDD} -75 -125 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
T {VSS} -75 -105 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IIN dir=inout}
T {IIN} -75 -85 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCM dir=inout}
T {VCM} -75 -65 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTP dir=inout}
T {OUTP} 75 -125 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTN dir=inout}
T {OUTN} 75 -105 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VBN dir=inout}
T {VBN} 75 -85 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VBNC dir=inout}
T {VBNC} 75 -65 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBP dir=inout}
T {VBP} 75 -45 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBPC dir=inout}
T {VBPC} 75 -25 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBA dir=inout}
T {VBA} 75 -5 0 1 0.2 0.2 {}
P 4 5 -80 -140 80 -140 80 20 -80 20 -80 -140 {}
T {@symname} -70 -160 0 0 0.25 0.25 {}
T {@name} -70 25 0 0 0.2 0.2 {}
