Cayo-Lowpass mirror bench: coef1 to coef4 with the bias bus
*-------------------------------------------------------------------------------
* coef.spice : mirror residues, compliance, class-A margin and IM3
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supply and bias
*-------------------------------------------------------------------------------
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VGND VSS 0 0
xbias VDD VSS VBN VBNC VBP VBPC VGG VBA bias_cgm

*-------------------------------------------------------------------------------
* Mirrors
*-------------------------------------------------------------------------------
* Every output returns through an ammeter to LOAD, held at the integrator input
* level that the cores set at typical (vload). IOUT works into the ADC load.
VDD1 VDD VDD1 0
VDD2 VDD VDD2 0
VDD3 VDD VDD3 0
VDD4 VDD VDD4 0
xc1 VDD1 VSS IN1 P1F N1F P1B N1B VBN VBNC VBP VBPC VBA coef1
xc2 VDD2 VSS IN2 P2F N2F P2B N2B VBN VBNC VBP VBPC VBA coef2
xc3 VDD3 VSS IN3 P3F N3F P3B N3B VBN VBNC VBP VBPC VBA coef3
xc4 VDD4 VSS IN4 IOUT P4B N4B VBN VBNC VBP VBPC VBA coef4

.param vload=0.37
VLOAD LOAD VSS {vload}
VA1F P1F LOAD 0
VB1F N1F LOAD 0
VA1B P1B LOAD 0
VB1B N1B LOAD 0
VA2F P2F LOAD 0
VB2F N2F LOAD 0
VA2B P2B LOAD 0
VB2B N2B LOAD 0
VA3F P3F LOAD 0
VB3F N3F LOAD 0
VA3B P3B LOAD 0
VB3B N3B LOAD 0
VA4B P4B LOAD 0
VB4B N4B LOAD 0

VHALF HALF VSS {vdd/2}
VIOUT IOUT ADC 0
RADC ADC HALF 10k
CADC ADC VSS 5p

*-------------------------------------------------------------------------------
* Inputs
*-------------------------------------------------------------------------------
* An int_bal output is a cascoded current source, so each input sees 1 Gohm
* and the wire load. Tones start at 100 us; DC levels are set by alter.
.param tone1=0.27u tone2=1u tone3=0.27u tone4=1u
ISRC1 VSS IN1 dc 0
ISRC2 VSS IN2 dc 0
ISRC3 VSS IN3 dc 0
ISRC4 VSS IN4 dc 0
RSRC1 IN1 VSS 1G
RSRC2 IN2 VSS 1G
RSRC3 IN3 VSS 1G
RSRC4 IN4 VSS 1G
CSRC1 IN1 VSS 20f
CSRC2 IN2 VSS 20f
CSRC3 IN3 VSS 20f
CSRC4 IN4 VSS 20f
BTONE1 VSS IN1 I = time > 100u ? tone1*(cos(2*pi*5k*(time-100u)) + cos(2*pi*5.5k*(time-100u))) : 0
BTONE2 VSS IN2 I = time > 100u ? tone2*(cos(2*pi*5k*(time-100u)) + cos(2*pi*5.5k*(time-100u))) : 0
BTONE3 VSS IN3 I = time > 100u ? tone3*(cos(2*pi*5k*(time-100u)) + cos(2*pi*5.5k*(time-100u))) : 0
BTONE4 VSS IN4 I = time > 100u ? tone4*(cos(2*pi*5k*(time-100u)) + cos(2*pi*5.5k*(time-100u))) : 0

.control
set num_threads=1

*-------------------------------------------------------------------------------
* Residues with no input
*-------------------------------------------------------------------------------
* The 1 Gohm source resistors draw about 0.6 nA at the input level, which the
* residues include.
op
let c1f_cm_na = 0.5e9 * (i(va1f) + i(vb1f))
let c1f_dm_na = 0.5e9 * (i(va1f) - i(vb1f))
let c1b_cm_na = 0.5e9 * (i(va1b) + i(vb1b))
let c1b_dm_na = 0.5e9 * (i(va1b) - i(vb1b))
let c2f_cm_na = 0.5e9 * (i(va2f) + i(vb2f))
let c2f_dm_na = 0.5e9 * (i(va2f) - i(vb2f))
let c2b_cm_na = 0.5e9 * (i(va2b) + i(vb2b))
let c2b_dm_na = 0.5e9 * (i(va2b) - i(vb2b))
let c3f_cm_na = 0.5e9 * (i(va3f) + i(vb3f))
let c3f_dm_na = 0.5e9 * (i(va3f) - i(vb3f))
let c3b_cm_na = 0.5e9 * (i(va3b) + i(vb3b))
let c3b_dm_na = 0.5e9 * (i(va3b) - i(vb3b))
let c4b_cm_na = 0.5e9 * (i(va4b) + i(vb4b))
let c4b_dm_na = 0.5e9 * (i(va4b) - i(vb4b))
let c4_iout_na = 1e9 * i(viout)
echo "coef1_fwd_cm_na = $&c1f_cm_na"
echo "coef1_fwd_dm_na = $&c1f_dm_na"
echo "coef1_fb_cm_na = $&c1b_cm_na"
echo "coef1_fb_dm_na = $&c1b_dm_na"
echo "coef2_fwd_cm_na = $&c2f_cm_na"
echo "coef2_fwd_dm_na = $&c2f_dm_na"
echo "coef2_fb_cm_na = $&c2b_cm_na"
echo "coef2_fb_dm_na = $&c2b_dm_na"
echo "coef3_fwd_cm_na = $&c3f_cm_na"
echo "coef3_fwd_dm_na = $&c3f_dm_na"
echo "coef3_fb_cm_na = $&c3b_cm_na"
echo "coef3_fb_dm_na = $&c3b_dm_na"
echo "coef4_fb_cm_na = $&c4b_cm_na"
echo "coef4_fb_dm_na = $&c4b_dm_na"
echo "coef4_iout_na = $&c4_iout_na"

* Supply current of each mirror
let idd1 = 1e6 * i(vdd1)
let idd2 = 1e6 * i(vdd2)
let idd3 = 1e6 * i(vdd3)
let idd4 = 1e6 * i(vdd4)
echo "coef1_idd_ua = $&idd1"
echo "coef2_idd_ua = $&idd2"
echo "coef3_idd_ua = $&idd3"
echo "coef4_idd_ua = $&idd4"

* Class-A margin: input diode current over the full-scale peak of x
let b1 = @m.xc1.xm4.msky130_fd_pr__nfet_01v8[id]
let b2 = @m.xc2.xm4.msky130_fd_pr__nfet_01v8[id]
let b3 = @m.xc3.xm4.msky130_fd_pr__nfet_01v8[id]
let b4 = @m.xc4.xm4.msky130_fd_pr__nfet_01v8[id]
let m1 = b1 / 1.08u
let m2 = b2 / 2u
let m3 = b3 / 1.51u
let m4 = b4 / 2u
echo "coef1_class_a = $&m1"
echo "coef2_class_a = $&m2"
echo "coef3_class_a = $&m3"
echo "coef4_class_a = $&m4"

*-------------------------------------------------------------------------------
* Compliance at the full-scale peaks
*-------------------------------------------------------------------------------
* The lowest output voltage that keeps every sink on an integrator input 50 mV
* above VDSAT, worst of both peaks. An uncascoded sink needs VDSAT + 50 mV; the
* cascoded IOUT sink needs its drain level plus the cascode's VDSAT + 50 mV.
set worst1 = 0
set worst2 = 0
set worst3 = 0
set worst4 = 0
set iout_low = 0
set iout_high = 10
set iout_sink = 10
set iout_source = 10
foreach sign 1 -1
  alter isrc1 dc = $sign * 1.08u
  alter isrc2 dc = $sign * 2u
  alter isrc3 dc = $sign * 1.51u
  alter isrc4 dc = $sign * 2u
  op
  if $sign > 0
    set high_point = $curplot
  end
  foreach sink xc1.xm15 xc1.xm18 xc1.xm21 xc1.xm24
    set device = @m.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    let sat = $device
    if sat > $worst1
      set worst1 = "$&sat"
    end
  end
  foreach sink xc2.xm15 xc2.xm18 xc2.xm21 xc2.xm24
    set device = @m.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    let sat = $device
    if sat > $worst2
      set worst2 = "$&sat"
    end
  end
  foreach sink xc3.xm15 xc3.xm18 xc3.xm21 xc3.xm24
    set device = @m.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    let sat = $device
    if sat > $worst3
      set worst3 = "$&sat"
    end
  end
  foreach sink xc4.xm19 xc4.xm22
    set device = @m.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    let sat = $device
    if sat > $worst4
      set worst4 = "$&sat"
    end
  end
  let low = v(xc4.iout_n) + @m.xc4.xm15.msky130_fd_pr__nfet_01v8[vdsat] + 0.05
  if low > $iout_low
    set iout_low = "$&low"
  end
  let margin = v(xc4.iout_n) - @m.xc4.xm16.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < $iout_sink
    set iout_sink = "$&margin"
  end
  let margin = v(vdd4) - v(xc4.iout_p) - @m.xc4.xm13.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < $iout_source
    set iout_source = "$&margin"
  end
  let high = v(xc4.iout_p) - @m.xc4.xm14.msky130_fd_pr__pfet_01v8[vdsat] - 0.05
  if high < $iout_high
    set iout_high = "$&high"
  end
end
let comp1 = $worst1 + 0.05
let comp2 = $worst2 + 0.05
let comp3 = $worst3 + 0.05
let comp4 = $worst4 + 0.05
echo "coef1_compliance_v = $&comp1"
echo "coef2_compliance_v = $&comp2"
echo "coef3_compliance_v = $&comp3"
echo "coef4_compliance_v = $&comp4"
echo "coef4_iout_low_v = $iout_low"
echo "coef4_iout_high_v = $iout_high"
echo "coef4_iout_sink_margin_v = $iout_sink"
echo "coef4_iout_source_margin_v = $iout_source"

* Gain of every copy
* Output change over input change between the two peaks. The source pushes
* into IN and each ammeter reads the current that leaves the cell, so the
* nmos copies print negative gains. va is the P port of a pair and vb the N
* port, f the forward pair and b the feedback pair.
foreach meter va1f vb1f va1b vb1b
  let gain = ({$high_point}.i($meter) - i($meter)) / 2.16u
  echo "coef1_{$meter}_gain = $&gain"
end
foreach meter va2f vb2f va2b vb2b
  let gain = ({$high_point}.i($meter) - i($meter)) / 4u
  echo "coef2_{$meter}_gain = $&gain"
end
foreach meter va3f vb3f va3b vb3b
  let gain = ({$high_point}.i($meter) - i($meter)) / 3.02u
  echo "coef3_{$meter}_gain = $&gain"
end
foreach meter va4b vb4b viout
  let gain = ({$high_point}.i($meter) - i($meter)) / 4u
  echo "coef4_{$meter}_gain = $&gain"
end

*-------------------------------------------------------------------------------
* Two tones at the in-filter amplitudes
*-------------------------------------------------------------------------------
* Record of 2 ms from 300 us (10 and 11 periods), the differential current of
* the feedback pair and IOUT.
alter isrc1 dc = 0
alter isrc2 dc = 0
alter isrc3 dc = 0
alter isrc4 dc = 0
tran 0.5u 2299.5u 300u 0.5u
let d1 = 0.5 * (i(va1b) - i(vb1b))
let d2 = 0.5 * (i(va2b) - i(vb2b))
let d3 = 0.5 * (i(va3b) - i(vb3b))
let d4 = i(viout)
linearize d1 d2 d3 d4
set wr_singlescale
wrdata coef_im3.txt d1 d2 d3 d4
.endc

.end
