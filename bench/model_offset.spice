Cayo-Lowpass stage bench: DC error of each integrator input, one sample
* ------------------------------------------------------------------------------
* model_offset.spice : DC inputs that null each position's integrator
* ------------------------------------------------------------------------------
.include bench/model_stages.cir
.include stage_settings.spice
.include stage_nodeset.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Run once for each mismatch sample, with the copy return level, the DC
* inputs, the slopes (.csparam slope1 to slope4) and the operating point of
* the nominal linear bench. The DC input that nulls an integrator's output is
* the negative of the error current that its input node carries in the
* filter, where the loops null it. The nominal operating point as a nodeset
* spares each op the gmin stepping. Each stage steps on the nominal slope
* until its output has taken both signs, then alternates bisection and
* false position inside that bracket: an open integrator rails a few tens of
* nA away from its null, where a fixed slope overshoots.
.control
let value = @isig[dc]
set t1 = "$&value"
set has_lo1 = 0
set has_hi1 = 0
set tlo1 = 0
set flo1 = 0
set thi1 = 0
set fhi1 = 0
let value = @is2[dc]
set t2 = "$&value"
set has_lo2 = 0
set has_hi2 = 0
set tlo2 = 0
set flo2 = 0
set thi2 = 0
set fhi2 = 0
let value = @is3[dc]
set t3 = "$&value"
set has_lo3 = 0
set has_hi3 = 0
set tlo3 = 0
set flo3 = 0
set thi3 = 0
set fhi3 = 0
let value = @is4[dc]
set t4 = "$&value"
set has_lo4 = 0
set has_hi4 = 0
set tlo4 = 0
set flo4 = 0
set thi4 = 0
set fhi4 = 0
set steps = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
set parity = 0
foreach step $steps
  op
  let f = i(vo1)
  if f < 0
    set tlo1 = "$t1"
    set flo1 = "$&f"
    set has_lo1 = 1
  else
    set thi1 = "$t1"
    set fhi1 = "$&f"
    set has_hi1 = 1
  end
  let both = $has_lo1 * $has_hi1
  if both > 0
    if $parity > 0
      let t = ($tlo1 + $thi1) / 2
    else
      let t = $tlo1 - $flo1 * ($thi1 - $tlo1) / ($fhi1 - $flo1)
    end
  else
    let t = $t1 - f / slope1
  end
  set t1 = "$&t"
  alter isig dc = $t1
  alter isigt dc = $t1
  let f = i(vo2)
  if f < 0
    set tlo2 = "$t2"
    set flo2 = "$&f"
    set has_lo2 = 1
  else
    set thi2 = "$t2"
    set fhi2 = "$&f"
    set has_hi2 = 1
  end
  let both = $has_lo2 * $has_hi2
  if both > 0
    if $parity > 0
      let t = ($tlo2 + $thi2) / 2
    else
      let t = $tlo2 - $flo2 * ($thi2 - $tlo2) / ($fhi2 - $flo2)
    end
  else
    let t = $t2 - f / slope2
  end
  set t2 = "$&t"
  alter is2 dc = $t2
  alter is2t dc = $t2
  let f = i(vo3)
  if f < 0
    set tlo3 = "$t3"
    set flo3 = "$&f"
    set has_lo3 = 1
  else
    set thi3 = "$t3"
    set fhi3 = "$&f"
    set has_hi3 = 1
  end
  let both = $has_lo3 * $has_hi3
  if both > 0
    if $parity > 0
      let t = ($tlo3 + $thi3) / 2
    else
      let t = $tlo3 - $flo3 * ($thi3 - $tlo3) / ($fhi3 - $flo3)
    end
  else
    let t = $t3 - f / slope3
  end
  set t3 = "$&t"
  alter is3 dc = $t3
  alter is3t dc = $t3
  let f = i(vo4)
  if f < 0
    set tlo4 = "$t4"
    set flo4 = "$&f"
    set has_lo4 = 1
  else
    set thi4 = "$t4"
    set fhi4 = "$&f"
    set has_hi4 = 1
  end
  let both = $has_lo4 * $has_hi4
  if both > 0
    if $parity > 0
      let t = ($tlo4 + $thi4) / 2
    else
      let t = $tlo4 - $flo4 * ($thi4 - $tlo4) / ($fhi4 - $flo4)
    end
  else
    let t = $t4 - f / slope4
  end
  set t4 = "$&t"
  alter is4 dc = $t4
  alter is4t dc = $t4
  let flip = 1 - $parity
  set parity = "$&flip"
end
op
let residue = 1e9 * i(vo1)
echo "stage1_residue_na = $&residue"
echo "trim1 = $t1"
let residue = 1e9 * i(vo2)
echo "stage2_residue_na = $&residue"
echo "trim2 = $t2"
let residue = 1e9 * i(vo3)
echo "stage3_residue_na = $&residue"
echo "trim3 = $t3"
let residue = 1e9 * i(vo4)
echo "stage4_residue_na = $&residue"
echo "trim4 = $t4"
let iout = 1e9 * i(vg4)
echo "iout_residue_na = $&iout"
.endc
.end
