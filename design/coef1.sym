v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 60 -140 80 -140 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDD dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IN dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=FWDP dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=FWDN dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=FBP dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=FBN dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VBNC dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBP dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBPC dir=inout}
T {VDD} -55 -145 0 0 0.2 0.2 {}
T {VSS} -55 -125 0 0 0.2 0.2 {}
T {IN} -55 -105 0 0 0.2 0.2 {}
T {FWDP} 55 -145 0 1 0.2 0.2 {}
T {FWDN} 55 -125 0 1 0.2 0.2 {}
T {FBP} 55 -105 0 1 0.2 0.2 {}
T {FBN} 55 -85 0 1 0.2 0.2 {}
T {VBN} -55 -85 0 0 0.2 0.2 {}
T {VBNC} -55 -65 0 0 0.2 0.2 {}
T {VBP} -55 -45 0 0 0.2 0.2 {}
T {VBPC} -55 -25 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBA dir=inout}
T {VBA} -55 -5 0 0 0.2 0.2 {}
P 4 5 -60 -160 60 -160 60 20 -60 20 -60 -160 {}
T {@symname} -40 -180 0 0 0.25 0.25 {}
T {@name} -40 25 0 0 0.2 0.2 {}
