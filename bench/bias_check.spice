* ------------------------------------------------------------------------------
* bias_check.spice : bench bias against a bias_cgm solved alone
* ------------------------------------------------------------------------------
* The bench's bias_cgm is xdut.xbias on the bus xdut.vbn .. xdut.vba, or the
* cell and bus prefix that the variables bias and bus name (set in a .control
* block ahead of this file). The reference is solved first with the bench's
* supply vsup at 0 V, so that a wrong state of the whole bench cannot reach it.
vbias_ref  bias_ref  0  {vdd}
xbias_ref  bias_ref  0  ref_vbn ref_vbnc ref_vbp ref_vbpc ref_vgg ref_vba  bias_nominal

* The reference is the nominal die on every run, mismatch samples included
.subckt bias_nominal VDD VSS VBN VBNC VBP VBPC VGG VBA mismatch_factor=0
xcell VDD VSS VBN VBNC VBP VBPC VGG VBA bias_cgm
.ends bias_nominal

.csparam bias_supply = {vdd}
.csparam bias_mismatch = {MC_MM_SWITCH}

* ------------------------------------------------------------------------------
* Working point
* ------------------------------------------------------------------------------
* Compared are the six bus voltages (in % of VDD) and the drops on the
* constant-gm resistor (ns) and the class-A resistor (sa), in %. Over 1% sets
* bias_fail, and the deck then prints a failing main figure. A mismatch
* sample is compared with the nominal die, so its own spread is in the
* difference (up to 13% on sa and 1.9% of VDD on the bus at tt): there only
* the bus is held, within 5% of VDD, which the zero or a half-started state
* exceeds many times.
.control
if $?bias = 0
  set bias = xdut.xbias
  set bus = xdut.
end

alter vsup dc = 0
op
set reference_plot = $curplot
let reference_gm = v(xbias_ref.xcell.ns)
let reference_class = v(xbias_ref.xcell.sa)
set reference_gm = $&reference_gm
set reference_class = $&reference_class

alter vsup dc = $&bias_supply
op
let bias_error_pct = 0
foreach node vbn vbnc vbp vbpc vgg vba
  let error = 100 * abs(v({$bus}{$node}) - {$reference_plot}.v(ref_{$node})) / bias_supply
  if error > bias_error_pct
    let bias_error_pct = error
  end
end
if bias_mismatch = 0
  let error = 100 * abs(v({$bias}.ns) / $reference_gm - 1)
  if error > bias_error_pct
    let bias_error_pct = error
  end
  let error = 100 * abs(v({$bias}.sa) / $reference_class - 1)
  if error > bias_error_pct
    let bias_error_pct = error
  end
end

let bias_bound_pct = 1
if bias_mismatch
  let bias_bound_pct = 5
end
set bias_fail = 0
if (bias_error_pct > bias_bound_pct) | ($reference_gm < 0.02) | ($reference_class < 0.05)
  set bias_fail = 1
end
echo "bias_error_pct = $&bias_error_pct"
echo "bias_bound_pct = $&bias_bound_pct"
.endc
