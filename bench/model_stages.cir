* ------------------------------------------------------------------------------
* model_stages.cir : each int_bal between the cells of its position
* ------------------------------------------------------------------------------
* Stage k is int_bal I_k between the cell that feeds it in lpf4 and the mirror
* that reads it. The mirrors that feed I1 and I3 from the closed loops are
* present with idle inputs, so that each integrator input carries the drains
* it carries in the filter. Every copy that leaves a stage returns to LOAD,
* held at the integrator input level of the operating point.

* ------------------------------------------------------------------------------
* Supply, bias and copy return
* ------------------------------------------------------------------------------
vsup   sup    0      {vdd}
rsup   sup    vdd    1
vgnd   vss    0      0
xbias  vdd vss vbn vbnc vbp vbpc vgg vba                  bias_cgm

.control
set bias = xbias
set bus = ""
.endc
.include bench/bias_check.spice

vload  load   vss    {level}
vhalf  half   vss    {vdd/2}

* ------------------------------------------------------------------------------
* Stage 1: front end, in_stage, I1, coef1
* ------------------------------------------------------------------------------
isig   vcm    srcn   dc {trim1} ac 1
vmin   srcn   iin    0
rsrc   iin    vcm    1meg
csrc   iin    vcm    2p
xin    vdd vss iin vcm d1p d1n vbn vbnc vbp vbpc vba      in_stage
vi1p   d1p    a1p    0
vi1n   d1n    a1n    0

* twin of the source, its copy returned to LOAD
isigt  vcmt   srcnt  dc {trim1} ac 1
vmint  srcnt  iint   0
rsrct  iint   vcmt   1meg
csrct  iint   vcmt   2p
xint   vdd vss iint vcmt t1p t1n vbn vbnc vbp vbpc vba  in_stage
vt1p   t1p    load   0
vt1n   t1n    load   0
xa1    vdd vss a1p a1n o1 vbn vbnc vbp vbpc vgg vba       int_bal
vo1    o1     l1     0
xl1    vdd vss l1 f1p f1n b1p b1n vbn vbnc vbp vbpc vba   coef1
vf1p   f1p    load   0
vf1n   f1n    load   0
vb1p   b1p    load   0
vb1n   b1n    load   0

* idle loop copies on I1: d1 from coef1, d2 from coef2 (swapped)
ri1    q1     vss    1G
xq1    vdd vss q1 q1fp q1fn a1p a1n vbn vbnc vbp vbpc vba   coef1
vq1fp  q1fp   load   0
vq1fn  q1fn   load   0
ri2    q2     vss    1G
xq2    vdd vss q2 q2fp q2fn a1n a1p vbn vbnc vbp vbpc vba   coef2
vq2fp  q2fp   load   0
vq2fn  q2fn   load   0

* ------------------------------------------------------------------------------
* Stage 2: coef1 forward copy, I2, coef2
* ------------------------------------------------------------------------------
* An int_bal output is a cascoded current source: 1 Gohm and the wire load.
is2    vss    s2     dc {trim2} ac 1
rs2    s2     vss    1G
xs2    vdd vss s2 d2p d2n e2p e2n vbn vbnc vbp vbpc vba     coef1
ve2p   e2p    load   0
ve2n   e2n    load   0
vi2p   d2p    a2p    0
vi2n   d2n    a2n    0

* twin of the source, its copy returned to LOAD
is2t   vss    s2t    dc {trim2} ac 1
rs2t   s2t    vss    1G
xs2t   vdd vss s2t t2p t2n u2p u2n vbn vbnc vbp vbpc vba   coef1
vt2p   t2p    load   0
vt2n   t2n    load   0
vu2p   u2p    load   0
vu2n   u2n    load   0
xa2    vdd vss a2p a2n o2 vbn vbnc vbp vbpc vgg vba       int_bal
vo2    o2     l2     0
xl2    vdd vss l2 f2p f2n b2p b2n vbn vbnc vbp vbpc vba   coef2
vf2p   f2p    load   0
vf2n   f2n    load   0
vb2p   b2p    load   0
vb2n   b2n    load   0

* ------------------------------------------------------------------------------
* Stage 3: coef2 forward copy, I3, coef3
* ------------------------------------------------------------------------------
is3    vss    s3     dc {trim3} ac 1
rs3    s3     vss    1G
xs3    vdd vss s3 d3p d3n e3p e3n vbn vbnc vbp vbpc vba     coef2
ve3p   e3p    load   0
ve3n   e3n    load   0
vi3p   d3p    a3p    0
vi3n   d3n    a3n    0

* twin of the source, its copy returned to LOAD
is3t   vss    s3t    dc {trim3} ac 1
rs3t   s3t    vss    1G
xs3t   vdd vss s3t t3p t3n u3p u3n vbn vbnc vbp vbpc vba   coef2
vt3p   t3p    load   0
vt3n   t3n    load   0
vu3p   u3p    load   0
vu3n   u3n    load   0
xa3    vdd vss a3p a3n o3 vbn vbnc vbp vbpc vgg vba       int_bal
vo3    o3     l3     0
xl3    vdd vss l3 f3p f3n b3p b3n vbn vbnc vbp vbpc vba   coef3
vf3p   f3p    load   0
vf3n   f3n    load   0
vb3p   b3p    load   0
vb3n   b3n    load   0

* idle loop copies on I3: d3 from coef3, d4 from coef4 (swapped)
ri3    q3     vss    1G
xq3    vdd vss q3 q3fp q3fn a3p a3n vbn vbnc vbp vbpc vba   coef3
vq3fp  q3fp   load   0
vq3fn  q3fn   load   0
ri4    q4     vss    1G
xq4    vdd vss q4 q4o a3n a3p vbn vbnc vbp vbpc vba         coef4
vq4o   q4o    qadc   0
rq4    qadc   half   10k
cq4    qadc   vss    5p

* ------------------------------------------------------------------------------
* Stage 4: coef3 forward copy, I4, coef4 into the ADC load
* ------------------------------------------------------------------------------
is4    vss    s4     dc {trim4} ac 1
rs4    s4     vss    1G
xs4    vdd vss s4 d4p d4n e4p e4n vbn vbnc vbp vbpc vba     coef3
ve4p   e4p    load   0
ve4n   e4n    load   0
vi4p   d4p    a4p    0
vi4n   d4n    a4n    0

* twin of the source, its copy returned to LOAD
is4t   vss    s4t    dc {trim4} ac 1
rs4t   s4t    vss    1G
xs4t   vdd vss s4t t4p t4n u4p u4n vbn vbnc vbp vbpc vba   coef3
vt4p   t4p    load   0
vt4n   t4n    load   0
vu4p   u4p    load   0
vu4n   u4n    load   0
xa4    vdd vss a4p a4n o4 vbn vbnc vbp vbpc vgg vba       int_bal
vo4    o4     l4     0
xl4    vdd vss l4 g4 b4p b4n vbn vbnc vbp vbpc vba        coef4
vg4    g4     adc    0
rload  adc    half   10k
cload  adc    vss    5p
vb4p   b4p    load   0
vb4n   b4n    load   0

* ------------------------------------------------------------------------------
* Estimated wire loads, as in lpf4
* ------------------------------------------------------------------------------
cw_iin  iin  vss  20f
cw_a1p  a1p  vss  20f
cw_a1n  a1n  vss  20f
cw_a2p  a2p  vss  20f
cw_a2n  a2n  vss  20f
cw_a3p  a3p  vss  20f
cw_a3n  a3n  vss  20f
cw_a4p  a4p  vss  20f
cw_a4n  a4n  vss  20f
cw_l1   l1   vss  20f
cw_l2   l2   vss  20f
cw_l3   l3   vss  20f
cw_l4   l4   vss  20f
cw_s2   s2   vss  20f
cw_s3   s3   vss  20f
cw_s4   s4   vss  20f
cw_s2t  s2t  vss  20f
cw_s3t  s3t  vss  20f
cw_s4t  s4t  vss  20f
cw_iint iint vss  20f
cw_g4   g4   vss  20f

* ------------------------------------------------------------------------------
* Two tones at 5 and 5.5 kHz
* ------------------------------------------------------------------------------
* Each stage's source carries the tones at the amplitude (tone1 to tone4)
* that gives its integrator the filter's own level for 1 uA per tone at IIN.
* The input's twin carries the 1 uA itself (tone_input), for in_stage's copy.
* Cosine phase from 200 us leaves no DC step in the integrals.
.func tones(amplitude) {time > 200u ? amplitude*(cos(2*pi*5k*(time-200u)) + cos(2*pi*5.5k*(time-200u))) : 0}
btone1   vcm    srcn   I = tones(tone1)
btone1t  vcmt   srcnt  I = tones(tone_input)
btone2   vss    s2     I = tones(tone2)
btone3   vss    s3     I = tones(tone3)
btone4   vss    s4     I = tones(tone4)
