.. ----------------------------------------------------------------------------
.. datasheet.rst : Cayo-Lowpass anti-alias filter datasheet
.. ----------------------------------------------------------------------------

==============================================================
Cayo-Lowpass: fourth-order current-mode anti-alias filter
==============================================================

1. Description
==============

Cayo-Lowpass is a fourth-order Butterworth low-pass filter in current mode for
SKY130 (sky130A). It takes the current of a MEMS front end at IIN, holds that
node at the VCM level it supplies, and delivers the filtered current at IOUT
into an ADC input. The cutoff is set near 19 kHz at typical so that the
kit's spread of resistance, capacitance and process keeps it inside the
specification's 14 to 26 kHz window.

Each of the four integrators is a balanced PSTI (proportional source
transconductances) companding integrator. Its input and output devices share
gate and source voltages, so the integrator is linear whatever their inversion
level. A constant-gm beta multiplier on res_high_po sets every integrator
constant, and wide-swing cascode mirrors set the leapfrog coefficients.

The features are the following:

* Fourth-order Butterworth response from two leapfrog sections (Q 0.541 and
  1.307), with a 0 dB passband gain.
* Current input and output, 1 uA peak per tone of two-tone full scale.
* One supply of 1.6 to 1.98 V, -40 to 125 C, 148 uA at typical on the
  nominal die.
* Self-biased: a constant-gm reference with its own start-up, and a class-A
  reference nearly flat over corners.
* Only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the kit.
* A behavioural model (cayo/model.py) whose parameters are fitted at each
  corner from benches of the blocks in their filter positions.

2. Block diagram and pins
=========================

The filter is two two-integrator loops in cascade. The input stage makes a
balanced copy of IIN for I1, each coefficient mirror copies one integrator's
output to the inputs that need it, and coef4 also delivers IOUT.

.. code-block:: text

               u (pair)       x1            x1 (pair)       x2            x2 (pair)
    IIN --> in_stage ----> I1 ----> coef1 -----------> I2 ----> coef2 -----------> I3 ...
     VCM <--'              ^          |  d1 x1         |          |  -d2 x2
                           +----------+----------------+----------+
                                        section A (Q 0.541)

    ... I3 ----> coef3 -----------> I4 ----> coef4 ----------------------> IOUT
        ^          |  d3 x3          |          |  -d4 x4 to I3
        +----------+-----------------+----------+
                        section B (Q 1.307)

    bias_cgm (beta multiplier, res_high_po, start-up) --> VBN VBNC VBP VBPC VGG VBA

The pins of lpf4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.6 to 1.98 V
   * - VSS
     - supply
     - ground, the only substrate tie
   * - IIN
     - current input
     - signal current of the front end, held at VCM by in_stage
   * - VCM
     - output
     - return level of the front end's source (a replica of the IIN level)
   * - IOUT
     - current output
     - filtered current, into a node held near VDD/2

3. Electrical characteristics
=============================

The table below gives every row of the specification and the stopband. The
figures come from ``signoff run signoff/lowpass.toml`` in the whole
``.ci/run`` of commit 09eb2ff, with int_bal extracted from its layout (capacitance only) in all
four positions and the other cells as schematics (xschem netlists with
junction areas and 20 fF of estimated wire load on each net between cells).
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 125 C, low R and C). Min and max are over the three
corners, and a row judged at tt alone gives its typical figure only. The
crossings column gives the range over every corner at -40 and 125 C and 1.6
and 1.98 V in the same run (rows cutoff_crossings on the ac bench and
class_a_bias, then on the startup bench; the row now reads bench/classa.spice,
the class-A unit in the filter's checked operating point, which gave the same
20 values as the startup bench in the whole ``.ci/run`` of b072b8d).

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 13 11 15

   * - Parameter
     - Bench
     - Min
     - Typ (tt)
     - Max
     - Crossings
     - Limit
     - Source
   * - Gain at 1 kHz (dB)
     - ac
     - -0.036
     - 0.022
     - 0.069
     - -0.12 to 0.10
     - -1 to 1
     - extracted int_bal
   * - Cutoff, -3 dB (kHz)
     - ac
     - 14.42
     - 19.15
     - 25.13
     - 14.42 to 25.13
     - 14 to 26
     - extracted int_bal
   * - Gain at 2 kHz, 1 uA peak (dB)
     - tran
     -
     - 0.041
     -
     -
     - -1 to 1
     - extracted int_bal
   * - Rejection at 100 kHz, 1 uA peak (dB)
     - tran
     - 49.9
     - 57.3
     - 65.5
     -
     - 40 or more
     - extracted int_bal
   * - Stopband, 100 kHz to 1 MHz (dB)
     - ac
     - 49.82
     - 54.87
     - 54.87
     - 48.1 or more
     -
     - extracted int_bal
   * - IM3, two tones of 1 uA peak at 5 and 5.5 kHz (dBc)
     - im3
     - -60.2
     - -57.4
     - -55.3
     -
     - -40 or less
     - extracted int_bal
   * - Input noise, 100 Hz to 20 kHz (nA rms)
     - noise
     -
     - 2.02 (27 C), 1.99 (125 C)
     -
     -
     - 2.5 or less
     - extracted int_bal
   * - Output offset, 3 sigma about the mean (nA)
     - offset, 30 samples at tt
     - -152.4
     -
     - +141.6
     -
     - -100 to 100
     - extracted int_bal (2), **not met**
   * - Start-up settling after a 10 us supply ramp, every bias current (us)
     - startup
     - 39.5
     - 40.2
     - 46.3
     - 60.0 and 62.3 at the crossed corners
     - 50 or less
     - extracted int_bal (2), **not met**
   * - Restart after 40 us at 0 V, 1.6 V and -40 C (us)
     - restart
     - 35.0
     - 36.7
     - 38.8
     - 34.3 and 38.9 at the crossed corners
     - 50 or less
     - extracted int_bal (2)
   * - Supply current, nominal die (uA)
     - startup, tt
     -
     - 148.3
     -
     - 138 to 169
     - 150 or less
     - extracted int_bal
   * - Supply current over 30 mismatch samples (uA)
     - offset, tt
     - 144.9
     - 148.3 (mean)
     - 153.0
     -
     -
     - extracted int_bal (2)
   * - Step overshoot, 0.2 uA step (%)
     - step
     - 10.8
     - 12.1
     - 14.4
     -
     - 16 or less
     - extracted int_bal
   * - Common-mode step overshoot of int_bal (%)
     - cmstep
     - 0.0002
     - 0.0003
     - 0.0003
     -
     - 20 or less
     - extracted int_bal
   * - Model cutoff against the transistors (%)
     - model
     - 0.089
     - 0.276
     - 0.679
     -
     - 5 or less
     - model against extracted int_bal

The rows marked (2) come from runs of the present
circuit (the start-up pull-up on each core's C1, the common-mode loop of
three times the gain and the slower class-A kick): the startup row and the
nominal supply from ``signoff sim signoff/lowpass.toml startup --corner
tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc`` with the startup bench that
times every bias current (section 6), whose crossings column gives the two
corners that cross the MOS and passive corners; the offset and the supply
over the samples from ``signoff sim signoff/lowpass.toml step tran offset
noise classa cmstep core model overload --corner tt``; the restart row from
``signoff sim signoff/lowpass.toml restart --corner
tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc``. The restart row is judged
at 1.6 V and -40 C at each corner. Otherwise the locked corners ss_cold_low_rc and ff_hot_high_rc, which
cross the MOS and passive corners, are not in this table (signoff/pending
lists what misses there).

The rows that are judged at tt alone are the specification's choice (noise at
27 and 125 C, supply current, gain at 2 kHz, offset). The stopband is the
least rejection from 100 kHz to 1 MHz against the gain at 1 kHz (figure
ac.stopband_db). With the present int_bal it fell from 59.1 to 54.9 dB at
tt; where in the band it is least was not read again. The supply current
over the mismatch samples comes from the offset bench (figure
offset.supply_ua of each of the 30 samples).

The supply current meets its limit on the nominal die. Over the 30 mismatch
samples at tt its mean is 145.7 uA with a sigma of 2.19 uA, so mean + 3
sigma is 152.3 uA, over the 150 uA at which the project row supply_mismatch
holds it. MA1, which sets every class-A unit, is 24 x 24 short units, and
the constant-gm mirrors have four times their former area; the VBA diode
MP8, one in_stage unit so that the class-A units track it, sets most of
what is left (doc/attempts/supply.rst). At the crossings the nominal die
draws 138 to 169 uA, over 150 uA at -40 C on 1.98 V.

The output offset misses its limit: sigma 46.7 nA, against the 29 nA that
the limit allows. in_stage's share is 22.3 nA and int_bal's 23.5 nA after
their gate area was raised, and the mirrors' share is about 37 nA; the IM3
lever was not tried (doc/attempts/offset.rst). Both stand in
``signoff/pending``.

Every in-band product of the two-tone test is listed below, in dBc against
the larger tone, for two tones of 1 uA peak at f1 = 5 kHz and f2 = 5.5 kHz.
The figures come from the im3 bench's record (``python3 -m cayo.spectrum
products``, the bench's post step after the IM3 measurement) in the whole run
above, on the extracted int_bal.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Product
     - Frequency (kHz)
     - tt
     - ss_cold
     - ff_hot
   * - f2 - f1
     - 0.5
     - -59.26
     - -53.60
     - -65.87
   * - 2 f1 - f2 (IM3)
     - 4.5
     - -57.38
     - -55.33
     - -60.17
   * - 2 f2 - f1 (IM3)
     - 6.0
     - -59.43
     - -57.13
     - -62.27
   * - 2 f1
     - 10.0
     - -57.09
     - -54.17
     - -58.80
   * - f1 + f2
     - 10.5
     - -50.74
     - -47.97
     - -52.43
   * - 2 f2
     - 11.0
     - -55.75
     - -53.42
     - -57.31
   * - 3 f1
     - 15.0
     - -56.21
     - -56.89
     - -58.50
   * - 2 f1 + f2
     - 15.5
     - -46.23
     - -47.40
     - -48.02
   * - f1 + 2 f2
     - 16.0
     - -45.77
     - -47.29
     - -47.42
   * - 3 f2
     - 16.5
     - -54.77
     - -56.49
     - -56.62

The specification's IM3 row judges the difference products at 4.5 and 6 kHz.
The sum products at 15.5 and 16 kHz are the largest in the band at every
corner (-45.8 dBc at tt), about 9 dB above the third harmonics at tt, near
the 9.5 dB that a memoryless cubic gives. They meet the binding -40 dBc and
sit above the -46 dBc stretch level at tt, which no row applies to them.

4. Typical curves
=================

The magnitude response at the three corners is plotted below against the
Butterworth prototype at each corner's own cutoff. The curves come from
``make plots`` (``signoff sim signoff/lowpass.toml ac --corner
tt,ss_cold,ff_hot``), on the extracted int_bal. The curves of this section
were drawn on the netlists before the present mirrors, int_bal and bias_cgm
(cutoff 18.4 kHz at tt, IM3 -56.5 dBc) and were not redrawn since; section 3
gives the present figures.

.. image:: plots/magnitude_corners.png

The step response to a 0.2 uA input step at the three corners comes from the
step bench of the same target.

.. image:: plots/step_corners.png

The output spectrum at tt for two tones of 1 uA peak at 5 and 5.5 kHz comes
from the im3 bench of the same target. The worse product is 56.5 dBc below
the nearer tone.

.. image:: plots/two_tone_tt.png

The input-referred noise density at tt comes from the noise bench of the
same target. It is 12.4 pA/sqrt(Hz) at 1 kHz and 12.5 pA/sqrt(Hz) at
10 kHz at 27 C.

.. image:: plots/noise_tt.png

IM3 and THD against the tone amplitude at the three corners come from the
model, fitted at each corner by the model bench (``make dynamic-range``).
The diamonds on the tt IM3 curve are the im3 bench on the transistors at
0.25, 1 and 2 uA per tone (extracted int_bal, same target). The model holds
within 2.4 dB up to 1 uA and is 15.8 dB optimistic at 2 uA, where the
transistors leave the cubic range (27.9 dB per doubling). Section 9 and
doc/dynamic_range.rst give the method and the dynamic range.

.. image:: plots/dynamic_range.png

5. Theory of operation
======================

5.1 PSTI core
-------------

A PSTI core integrates a current with two transistors that share a gate
voltage and a source node ("Proportional Source Transconductances Integrator
(PSTI)", Section 2.2). The input device M2 works at the start of its linear
region, so the input current sets its drain-source voltage,
i_in = gms2 vDS2. A differential pair senses vDS2 and charges the
integrating capacitor C1, whose voltage sets, through two level shifters,
the common source of M1 and M2. M1 works in saturation, so its drain current
is the output. Differentiating the output against time gives
di_out/dt = -gms1 dvS/dt, while the capacitor current gives
i_in = gms2 (C/Gm) dvS/dt. Both source transconductances move together with
the source voltage, and their ratio gms2/gms1 is the ratio of the specific
currents, (W2/L2)/(W1/L1), because the two devices see the same gate and
source voltages (same section, equation 8). The relation between input and
output is then that of a linear integrator, whatever the inversion level,
and the internal voltage is a compressed (companded) image of the output.

The integrator constant is w0 = (Gm/(n C)) (W1/L1)/(W2/L2) for one core
("Companding Analog Filters in CMOS Technology", Section 2.2). The proportion
holds only while M1 and M2 share their gate, so both gates are on VGG here,
and M2 is two units of M1 on that gate. M2 then carries twice M1's class-A
current (IF2 = 2 IA, 3.45 uA or more at every corner), which keeps its triode
term, the main source of distortion, small. Each core has a series resistor
RZ (73 kohm) with C1, whose zero cancels the pole of the sense pair's mirror
load (about 1.7 Mrad/s); without it the excess phase raised section B's Q
from the slow to the fast corner.

A start-up pull-up MK (nmos, W = 0.42 um, L = 1 um) from VDD to C1, with
its gate on D3, charges C1 after a supply ramp while M3 is still off, since
the sense pair's 0.15 uA tail alone would take tens of microseconds. Once the
core runs, D3 - VZ is 0.29 V at tt (0.11 V at ff_hot) against MK's
threshold, raised by the body effect at VZ near 1 V, and MK carries about
1 pA (operating points of scratch copies of the startup bench at tt, ff_hot,
ff_hot_high_rc and ss_cold with the schematic int_bal; not a committed
bench).

The core schematic is drawn below in signal-flow order (``make
schematic-figures``).

.. image:: plots/psti_core_sch.png

5.2 Balanced integrator
-----------------------

int_bal holds two matched cores driven by opposite input currents, +i into
INP and -i into INN. A wide-swing cascode subtractor takes the difference
of their output currents, OUT = IA - IB, which cancels the cores' DC level
and their even-order distortion. w0 is the constant under this balanced
drive, twice one core's when each core takes the whole copy. The regulated
(flipped-follower) inputs of the subtractor hold IA and IB about 0.25 V under
VDD at every corner, so M1 stays in saturation.

The sum of the two core outputs has no signal of its own, so a common-mode
loop in the subtractor compares it with its bias and returns correction
currents (CMP, CMN) to both core inputs. Its error mirror M18 is three units
of the diode M17, and M15, the class-A reference it compares with, is
widened so that M17 idles near 0.1 uA: a loop gain of three that settles the
cores' common mode after a supply ramp. The filter draws 1.7 uA more at tt
(148.3 against 146.5 uA, startup bench, row marked (2) in section 3). It holds each core's output within
46.8 nA under a 130 nA common-mode input error and settles within 11.1 us
(rows cm_shift and cm_settle, worst at ss_cold; ``signoff sim
signoff/lowpass.toml cmstep --corner
ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc`` on the present circuit,
against 132.7 nA and 55.5 us with a loop gain of one).

.. image:: plots/subtractor_sch.png

5.3 Leapfrog and coefficients
-----------------------------

Each section is a loop of two damped integrators, w0/(s + w1). The first
integrator of each section has a local feedback d1 or d3, and the second
returns to the first through d2 or d4. With damping w1, each section's
denominator is s^2 + (2 w1 + da w0) s + (w1^2 + da w0 w1 + db w0^2), so the
ratios are computed for the fitted w0 and w1 ("Companding Analog Filters in
CMOS Technology", Section 4.2). The built ratios are unit counts: d1 24/13,
d2 1, d3 13/17 and d4 24/24 (doc/coefficients.rst). int_bal inverts, so the
sign of each copy is set by which input of the pair it drives, and every
loop closes negatively without an inverting stage.

5.4 Constant-gm bias and its correction
---------------------------------------

bias_cgm is a beta multiplier (K = 8) on a res_high_po resistor of about
150 kohm. In weak inversion its current is UT ln 8 / R, and the sense pair's
transconductance, which follows its tail current over n UT, follows 1/R. w0
therefore follows 1/(R C), which the MIM capacitor and the resistor set, and
not the transistors' thresholds or mobility.

res_high_po has a positive temperature coefficient, and the pair's slope
factor and M1's class-A current move w0 further over temperature. The tail
current is the sum of a share of the constant-gm current, which rises with
temperature, and a CTAT share set by a weak follower over RT1 (840 um of
res_high_po). w0 follows the tail current with a slope of about 0.5, and the
share of RT1 was chosen so that core w0 stays within 2.6% from -40 to 125 C
at tt (core bench at -40, 27 and 125 C, on the sizes before the present
int_bal and bias_cgm; not rerun since). The class-A branches take their
current from a separate reference (VBA), within 0.95 to 1.1 of 1 uA at every
corner and crossing, so that the class-A margin and the supply current both
hold.

The start-up node st drives the kick devices, which pull PG, VBP and VBPC
down and VBNC up. It is pulled up by 40 pfets of L = 20 um in series with
their gates on VSS, so that no bus voltage can turn the pull-up off, and
pulled down by a copy of the multiplier's own nmos branch (MS3 on NG under
MS2 on VBNC). The copy conducts only while that branch carries current,
whatever charge C1 and the gates on the bus keep, and once the multiplier
runs it holds st within a few millivolts of VSS. A 0.2 pF capacitor from VDD
lifts st on every supply ramp, because the long pull-up alone takes tens of
microseconds to raise it. The class-A reference has its own kick on VBA,
MS9, released once GA is up. VBA carries the gates of every class-A pfet,
about 25,900 um2 (W L m summed over the schematic netlists; some 150 to 220
pF estimated from the oxide capacitance), so MS9 is long (L = 5 um): it
pulls the bus down at a limited rate, and the class-A units come up 5 to 10
us after the ramp without the fourfold overshoot of a short kick (scratch
copies of the startup bench, doc/attempts/startup.rst, attempt 4). Once started, the start-up branches draw 28.5 to
34.4 nA at tt, ss_cold and ff_hot and 15.5 to 45.8 nA at their crossings
(row startup_branch).

6. Application
==============

The front end is a current source whose own impedance is about 1 Mohm with
2 pF, returned to VCM. VCM is a replica of the IIN level and carries no
current of its own, so the source must return to VCM and not to a rail:
returned to a rail, its 1 Mohm would draw about 0.5 uA of offset. IOUT drives
the ADC input, a node held at VDD/2 through 10 kohm with 5 pF; every bench
uses this load. The supply is 1.6 to 1.98 V, fed through 1 ohm in the
benches.

The filter starts by itself, but its bias does not yet settle within the
specification's 50 us everywhere. After a supply ramp of 10 us from 0 V, the
bias currents of bias_cgm and of every cell (every bias branch of bias_cgm,
VGG's among them, a core's tail and M1 in each int_bal, the class-A units of
in_stage and of each coefficient cell) and the supply current settle within
1% in 40.2 us at tt, 46.3 us at ss_cold and 39.5 us at ff_hot, but in 62.3
us at ss_cold_low_rc and 60.0 us at ff_hot_high_rc (row startup, listed in
signoff/pending). VGG's branch settles in 18.5 to 36.0 us and the class-A
units in 18.3 to 43.9 us at those five corners; the cores' M1 come last. At
125 C and 1.6 V and at the crossed corners the class-A units come up after
the cores run and approach their point with the class-A bus's 9 to 10 us
time constant; the coefficient cells clip briefly meanwhile, and the cores
integrate that (doc/attempts/startup.rst). IOUT settles within 10 nA in 51.9
us at tt, 72.8 us at ss_cold and 55.5 us at ff_hot. The start-up branches,
which carry no bias current, are not in that figure. A 200 nA input step at
300 us then reaches IOUT within 1 dB (row startup_step). Figures from the
run of the row marked (2) in section 3.

The bias also starts again after a supply interruption: after 40 us at 0 V,
at 1.6 V and -40 C, the constant-gm and class-A references of bias_cgm (the
drops on ns and sa; that figure times no other current) are back within 1%
in 34.3 to 38.9 us after the ramp back at the five corners, and the supply
current returns to within 0.003% of its value before the interruption (rows
restart and restart_supply; ``signoff sim signoff/lowpass.toml restart
--corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc`` on the present
circuit; 56.4 us at ff_hot_high_rc with the short class-A kick before). After interruptions of 10 and 200 us at ss_cold (``make
restart-offtimes``, on the circuit before the start-up pull-up and the
slower kick; not rerun) the same two references were back within 1% in
31.0 and 10.1 us, and the supply current within 0.10%. Like the restart
figure, these time the two references alone, not the cells' currents.

The input stage's class-A current takes a 2 uA peak at IIN with a margin of 1.5; a
burst of 10 uA peak clips the states, and the filter returns to its linear
response within 92.8 us at ss_cold (the project's row overload_recovery,
100 us or less; ``signoff sim signoff/lowpass.toml overload --corner
ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc`` on the present circuit,
117.4 us before the start-up pull-up and the common-mode loop of three
times the gain; doc/attempts/overload.rst).

7. Layout
=========

int_bal is drawn by a short Magic script (layout/int_bal.tcl) from the kit's
device generators, with wires on explicit coordinates. Its area is
78,833 um2 (figure int_bal.area_um2 of ``signoff run
signoff/integrator.toml``), against the plan's 30,000 um2, because the two
banks of MIM units and the resistor row are side by side rather than
stacked, and core B is placed beside core A. Core B is a translated copy of
core A, so a linear gradient gives both cores the same error. Each sense
pair is placed ABBA (M7 M8 M8 M7) about its centre between dummies, with R1
and R2 beside it, and the common-mode injection pairs M20/M21 and M22/M23
are interleaved between dummies (tests/test_layout_matching.py reads that
order from the script). DRC (the kit's KLayout deck and Magic's rules)
finds no error, and netgen matches the extracted netlist to the schematic.
The other cells are not drawn.

.. image:: plots/int_bal_layout.png

8. Verification
===============

CI runs ``.ci/run`` on a clean clone: pytest, then ``signoff run`` whole on
``signoff/lowpass.toml`` and ``signoff/integrator.toml``, then prints
``signoff/pending``. The lowpass configuration runs every bench of section 3
at the five locked corners (the three of section 3 and the two that cross
the MOS and passive corners), the cutoff and the class-A unit at every
corner with -40 and 125 C and 1.6 and 1.98 V, 30 fixed-seed mismatch
samples for the offset at tt, and the model bench at each corner. The integrator configuration checks int_bal's
DRC, LVS and w0 alone.

Three planted faults run with the whole configurations. Each is a patch that
the check applies to a copy of the project, and each must turn a passing row
into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Fault
     - Slip
     - Caught by
   * - coef3_unit_missing
     - one unit dropped from coef3's d3 copies (section B's Q rises)
     - row stability at ff_hot (16.2% against 16)
   * - startup_kick_cap_vss
     - the start-up's kick capacitor returned to VSS, so the kick waits
       for the weak always-on pull-up
     - row startup at ss_cold (in a scratch deck of the startup bench the kick
       fires about 85 us after the ramp). Row startup still misses on the
       design itself at the crossed corners (section 6), so the fault can
       catch nothing: the fault
       check fails it, and it is listed in signoff/pending until row
       startup passes.
   * - layout fault of int_bal
     - the sense pair's gates crossed in the layout
     - LVS of ``signoff/integrator.toml``

The coef3 fault also moves the model. The model bench reads every copy's
built ratio from the netlists it simulates, so the patched coef3 gives d3 =
12/17 = 0.706 in place of 13/17 = 0.765. Fed with that ratio and the other
fitted parameters of tt, the model's cutoff rises from 18.47 to 19.11 kHz and
its passband peak from 0.14 to 0.41 dB (cayo.model on the model bench's tt
parameter file with d3 edited; the model bench itself was not run on the
patched copy).

What was not run in CI is written down here. The crossings of each block's
shortest bench (doc/crossings.rst) and the headroom of every stack
(doc/headroom.rst) are make targets outside CI, as are the model's long
amplitude sweeps (doc/dynamic_range.rst). The bias_cgm, in_stage and mirror
cells are simulated as schematics, not as layouts. ngspice's devices are
silent in transient, so noise is from .noise alone.

The rows and targets that are not met stand in ``signoff/pending``, which
CI prints. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entry
     - State
   * - offset (specification)
     - -181.5 / +158.0 nA at 3 sigma against 100 nA, four attempts recorded
   * - startup (specification)
     - 62.3 and 60.0 us at ss_cold_low_rc and ff_hot_high_rc against 50 us
       (40.2 us at tt), and over 50 us at 125 C and 1.6 V in scratch decks;
       seven attempts recorded (doc/attempts/startup.rst)
   * - integrator w0
     - judged with bias_cgm's schematic, because bias_cgm is not drawn
   * - headroom, core_im3, supply_budget, class_a_mismatch, area
     - design targets of the plan, not rows of the specification
   * - model_offset, model_cubic_i1_i3
     - the model's offset reads high and the cubic fit of I1 and I3 is poor
       (section 9)
   * - supply over mismatch
     - mean + 3 sigma of 188.2 uA at tt (section 3), with no row yet

9. Behavioural model
====================

cayo/model.py is the leapfrog of section 5.3 as equations: four damped
integrators w0/(s + w1), each with an output cubic a3, a cubic b3 of its own
state returned to its input, and an excess delay; nine copies, each with its
built ratio, a gain error, a pole and a cubic. Offsets and noise enter at the
integrator inputs and at IOUT and reach the output through the model's own
transfers.

The model bench (``[[bench]] name = "model"``, cayo/fit.py) fits these
parameters at the corner it runs at. Its stage benches
(bench/model_stages.cir) hold each int_bal between the cells of its filter
position: the cell that feeds it, the idle loop copies that load I1 and I3,
and the mirror that reads it, whose copies return to the integrator input
level. A twin of each stage's source delivers its copy into a fixed level,
so that each integrator's transfer is taken against the current its copy
delivers, and the loss to every drain on the node belongs to the integrator.
The filter's own ac deck runs beside them on the same netlist and gives only
the transistors' cutoff. No parameter is fitted on it.

The parameters and the stage bench that gives each are listed below. The
parameter file that the bench writes (model_params.toml in its run folder)
names the same source beside every value.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Parameter
     - Stage bench
     - Measurement
   * - w0, w1, excess delay of I1 to I4
     - model_linear.spice, stage k
     - ac of the integrator output against the current of the twin copy,
       least squares on 1/T from 2 to 40 kHz
   * - a3 and b3 of I1 to I4
     - model_tones.spice, stage k
     - IM3 phasors of the output and of the current into the input, two
       tones at the level that the filter gives the integrator for 1 uA per
       tone at IIN
   * - copy ratio (d1 to d4, forward1, b, forward3, g)
     - netlists of coef1 to coef4
     - built unit counts (the input copy is unity)
   * - copy gain error
     - model_linear.spice, the stage that the copy reads
     - copy current over the integrator output at 1 kHz, over the ratio
   * - copy pole
     - model_linear.spice, the stage that the copy reads
     - phase of the copy from 2 to 40 kHz (its phase at 20 kHz is printed as
       NAME_phase_20k_deg)
   * - copy a3
     - model_tones.spice, the stage that the copy reads
     - IM3 products of the copy less those of its input
   * - noise density and flicker corner of I1 to I4
     - model_linear.spice, stage k
     - .noise referred to each integrator input (I4 read at the ADC node,
       so it holds coef4's output noise and the load's)
   * - offset sigma of I1 to I4 and IOUT
     - model_offset.spice, 12 mismatch samples at tt (make model-offset;
       the model bench of CI fits without them, and with --linear, without
       the tones bench: its cubic terms come from make dynamic-range and
       make model-offset)
     - DC input that nulls each integrator, through its source copy

The copies' poles matter. Taking the poles and the integrators' delays out
of the tt parameter file of the run below lowers the model's cutoff by 4.2%
(by 0.3% for the delays alone, cayo.model on the edited file), because the
copies' lag raises the Q of both sections.

The model's figures against the transistors' are given below for each
corner, from the model bench of the whole ``.ci/run`` of commit 09eb2ff on
the extracted int_bal (row model_cutoff).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Cutoff, transistors (kHz)
     - 14.416
     - 19.147
     - 25.126
   * - Cutoff, model (kHz)
     - 14.514
     - 19.200
     - 25.149
   * - Model against transistors (%)
     - +0.68
     - +0.28
     - +0.09
   * - IM3 at 1 uA per tone, model (dBc)
     - -54.5
     - -57.6
     - -59.7
   * - IM3 at 1 uA per tone, transistors (dBc)
     - -55.3
     - -57.4
     - -60.2
   * - Input noise, model (nA rms)
     - 2.92
     - 2.20
     - 1.92
   * - Output offset, model (nA, 3 sigma)
     -
     - 285 (earlier netlist)
     -

The copies' gain errors and phases at 20 kHz from the same run are listed
below. Each coefficient cell's forward copy has the gain and phase of its
feedback copy (d1 and forward1, d2 and b, d3 and forward3), so one column
serves both.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Copy
     - Gain error, tt
     - Phase at 20 kHz, ss_cold (deg)
     - tt (deg)
     - ff_hot (deg)
   * - input (in_stage)
     - 1.025
     - -0.67
     - -0.74
     - -0.82
   * - d1, forward1 (coef1)
     - 1.006
     - -1.46
     - -1.63
     - -1.80
   * - d2, b (coef2)
     - 1.006
     - -1.45
     - -1.61
     - -1.79
   * - d3, forward3 (coef3)
     - 1.006
     - -1.33
     - -1.47
     - -1.63
   * - d4 (coef4)
     - 1.006
     - -1.20
     - -1.38
     - -1.54
   * - g (coef4 to IOUT)
     - 1.000
     - -0.61
     - -0.66
     - -0.72

Every corner is within 0.7% of the transistors, inside the 2% that was aimed
at, so no term is known to be missing from the cutoff. The integrators'
excess delay changes sign across the corners (-137 to -151 ns at ss_cold,
-10 to -23 ns at tt, +111 to +126 ns at ff_hot), which the fit takes
together with w1.

The transistors' IM3 is that of the im3 bench (section 3). Their noise is
2.02 nA at tt (noise row), so the model reads 9% high there; the noise bench
runs at 27 and 125 C only, so the slow and fast corners at their own
temperatures have no transistor figure to compare. Its offset, 285 nA
against about 170 nA on the transistors of that earlier netlist (``make
model-offset`` was not rerun on the present one), is an upper estimate: an error
common to every copy of one state has no DC gain to IOUT in the leapfrog,
while the stage benches draw each mirror instance on its own, so such errors
add at the nodes instead of cancelling (doc/failures.rst, 57). The two-term
cubic of I1 and I3 fits their products poorly (a residual about equal to the
product); I2 and I4, which carry the full-scale level, fit within 19%.

Over the amplitude sweeps the model gives the dynamic range of the filter
(doc/dynamic_range.rst), which is too long a record for the transistors in
CI.
