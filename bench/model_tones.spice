Cayo-Lowpass stage bench: two tones at the filter's own levels
* ------------------------------------------------------------------------------
* model_tones.spice : IM3 records of the four integrator positions
* ------------------------------------------------------------------------------
.include bench/model_stages.cir
.include stage_settings.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The copy return level and the DC inputs that null each integrator's output
* come from the linear bench at the same corner. Record of 2 ms from 1 ms:
* 10 and 11 periods of the tones.
.control
op
let residue1 = 1e9 * i(vo1)
let residue2 = 1e9 * i(vo2)
let residue3 = 1e9 * i(vo3)
let residue4 = 1e9 * i(vo4)
echo "stage1_residue_na = $&residue1"
echo "stage2_residue_na = $&residue2"
echo "stage3_residue_na = $&residue3"
echo "stage4_residue_na = $&residue4"
save vmint#branch vt1p#branch vt1n#branch vi1p#branch vi1n#branch vi2p#branch vi2n#branch vi3p#branch vi3n#branch vi4p#branch vi4n#branch
+ vo1#branch vo2#branch vo3#branch vo4#branch vf1p#branch vf1n#branch vb1p#branch vb1n#branch
+ vf2p#branch vf2n#branch vb2p#branch vb2n#branch vf3p#branch vf3n#branch vb3p#branch vb3n#branch
+ vg4#branch vb4p#branch vb4n#branch
tran 0.5u 2.9995m 1m 0.5u
linearize
let source1 = i(vmint)
let ideal1 = (i(vt1p) - i(vt1n)) / 2
let in1 = (i(vi1p) - i(vi1n)) / 2
let in2 = (i(vi2p) - i(vi2n)) / 2
let in3 = (i(vi3p) - i(vi3n)) / 2
let in4 = (i(vi4p) - i(vi4n)) / 2
let out1 = i(vo1)
let out2 = i(vo2)
let out3 = i(vo3)
let outk = i(vo4)
let fwd1 = (i(vf1p) - i(vf1n)) / 2
let fb1 = (i(vb1p) - i(vb1n)) / 2
let fwd2 = (i(vf2p) - i(vf2n)) / 2
let fb2 = (i(vb2p) - i(vb2n)) / 2
let fwd3 = (i(vf3p) - i(vf3n)) / 2
let fb3 = (i(vb3p) - i(vb3n)) / 2
let out4 = i(vg4)
let fb4 = (i(vb4p) - i(vb4n)) / 2
wrdata model_tones.txt source1 ideal1 in1 in2 in3 in4 out1 fwd1 fb1 out2 fwd2 fb2 out3 fwd3 fb3 outk out4 fb4
.endc
.end
