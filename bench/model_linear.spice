Cayo-Lowpass stage bench: transfers, residues and noise of each position
* ------------------------------------------------------------------------------
* model_linear.spice : ac and noise of the four integrator positions
* ------------------------------------------------------------------------------
.include bench/model_stages.cir
.include stage_settings.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Every stage has its own source, so one ac run gives all four by
* superposition. The copies return at the integrator input level of this
* corner, read from a first operating point.
*
* An open integrator has a DC gain near 200, so the few nA of copy residue at
* its input would move its output by tenths of a uA, where the filter's loops
* hold it near zero. Each stage's source gets the DC input that nulls its
* integrator's output, found by two secant steps.
.control
op
let level = (v(a1p) + v(a1n) + v(a2p) + v(a2n) + v(a3p) + v(a3n) + v(a4p) + v(a4n)) / 8
alter vload dc = $&level
echo "load_level_v = $&level"

* Values that outlive an analysis are kept in variables, because every op
* makes a new plot.
op
let out = i(vo1)
set first1 = "$&out"
let out = i(vo2)
set first2 = "$&out"
let out = i(vo3)
set first3 = "$&out"
let out = i(vo4)
set first4 = "$&out"
alter isig dc = 1n
alter isigt dc = 1n
alter is2 dc = 1n
alter is2t dc = 1n
alter is3 dc = 1n
alter is3t dc = 1n
alter is4 dc = 1n
alter is4t dc = 1n
op
let slope = (i(vo1) - $first1) / 1n
set slope1 = "$&slope"
let trim = 1n - i(vo1) / slope
set trim1 = "$&trim"
alter isig dc = $trim1
alter isigt dc = $trim1
let slope = (i(vo2) - $first2) / 1n
set slope2 = "$&slope"
let trim = 1n - i(vo2) / slope
set trim2 = "$&trim"
alter is2 dc = $trim2
alter is2t dc = $trim2
let slope = (i(vo3) - $first3) / 1n
set slope3 = "$&slope"
let trim = 1n - i(vo3) / slope
set trim3 = "$&trim"
alter is3 dc = $trim3
alter is3t dc = $trim3
let slope = (i(vo4) - $first4) / 1n
set slope4 = "$&slope"
let trim = 1n - i(vo4) / slope
set trim4 = "$&trim"
alter is4 dc = $trim4
alter is4t dc = $trim4
op
let trim = $trim1 - i(vo1) / $slope1
set trim1 = "$&trim"
alter isig dc = $trim1
alter isigt dc = $trim1
let trim = $trim2 - i(vo2) / $slope2
set trim2 = "$&trim"
alter is2 dc = $trim2
alter is2t dc = $trim2
let trim = $trim3 - i(vo3) / $slope3
set trim3 = "$&trim"
alter is3 dc = $trim3
alter is3t dc = $trim3
let trim = $trim4 - i(vo4) / $slope4
set trim4 = "$&trim"
alter is4 dc = $trim4
alter is4t dc = $trim4
op
let residue = 1e9 * i(vo1)
echo "stage1_residue_na = $&residue"
let residue = 1e9 * i(vo2)
echo "stage2_residue_na = $&residue"
let residue = 1e9 * i(vo3)
echo "stage3_residue_na = $&residue"
let residue = 1e9 * i(vo4)
echo "stage4_residue_na = $&residue"
echo "trim1 = $trim1"
echo "trim2 = $trim2"
echo "trim3 = $trim3"
echo "trim4 = $trim4"
echo "slope1 = $slope1"
echo "slope2 = $slope2"
echo "slope3 = $slope3"
echo "slope4 = $slope4"
wrnodev nominal_nodes.txt

ac dec 40 100 100k
let in1 = (i(vi1p) - i(vi1n)) / 2
let in2 = (i(vi2p) - i(vi2n)) / 2
let in3 = (i(vi3p) - i(vi3n)) / 2
let in4 = (i(vi4p) - i(vi4n)) / 2
let source1 = i(vmint)
let ideal1 = (i(vt1p) - i(vt1n)) / 2
let ideal2 = (i(vt2p) - i(vt2n)) / 2
let ideal3 = (i(vt3p) - i(vt3n)) / 2
let ideal4 = (i(vt4p) - i(vt4n)) / 2
let fwd1 = (i(vf1p) - i(vf1n)) / 2
let fb1 = (i(vb1p) - i(vb1n)) / 2
let fwd2 = (i(vf2p) - i(vf2n)) / 2
let fb2 = (i(vb2p) - i(vb2n)) / 2
let fwd3 = (i(vf3p) - i(vf3n)) / 2
let fb3 = (i(vb3p) - i(vb3n)) / 2
let out4 = i(vg4)
let fb4 = (i(vb4p) - i(vb4n)) / 2
let out1 = i(vo1)
let out2 = i(vo2)
let out3 = i(vo3)
let outk = i(vo4)
wrdata model_stages.txt ideal1 ideal2 ideal3 ideal4 source1 in1 out1 fwd1 fb1 in2 out2 fwd2 fb2 in3 out3 fwd3 fb3 in4 outk out4 fb4

* Noise of each integrator input, referred to its stage's source. The
* output nodes are the mirror inputs that read I1 to I3, and the ADC node for
* I4: coef4's bias-cancelling copies remove there the VBA noise that its
* input node carries, so I4's input noise includes coef4's own.
* Only the input source of each analysis is left with an ac value. Each
* analysis makes a spectrum plot and then a total plot, so the spectrum is
* the previous plot.
alter @isig[acmag] = 1
alter @isigt[acmag] = 0
alter @is2[acmag] = 0
alter @is2t[acmag] = 0
alter @is3[acmag] = 0
alter @is3t[acmag] = 0
alter @is4[acmag] = 0
alter @is4t[acmag] = 0
noise v(l1) isig dec 20 100 20k
setplot previous
wrdata noise_i1.txt inoise_spectrum
alter @isig[acmag] = 0
alter @isigt[acmag] = 0
alter @is2[acmag] = 1
alter @is2t[acmag] = 0
alter @is3[acmag] = 0
alter @is3t[acmag] = 0
alter @is4[acmag] = 0
alter @is4t[acmag] = 0
noise v(l2) is2 dec 20 100 20k
setplot previous
wrdata noise_i2.txt inoise_spectrum
alter @isig[acmag] = 0
alter @isigt[acmag] = 0
alter @is2[acmag] = 0
alter @is2t[acmag] = 0
alter @is3[acmag] = 1
alter @is3t[acmag] = 0
alter @is4[acmag] = 0
alter @is4t[acmag] = 0
noise v(l3) is3 dec 20 100 20k
setplot previous
wrdata noise_i3.txt inoise_spectrum
alter @isig[acmag] = 0
alter @isigt[acmag] = 0
alter @is2[acmag] = 0
alter @is2t[acmag] = 0
alter @is3[acmag] = 0
alter @is3t[acmag] = 0
alter @is4[acmag] = 1
alter @is4t[acmag] = 0
noise v(adc, half) is4 dec 20 100 20k
setplot previous
wrdata noise_iout.txt inoise_spectrum
.endc
.end
