.. ----------------------------------------------------------------------------
.. offset.rst : attempts at the output offset row
.. ----------------------------------------------------------------------------

===========================
Output offset: attempts
===========================

1. Row
======

The specification's output offset is 100 nA at 3 sigma, untrimmed, over the
30 fixed-seed mismatch samples at typical (row ``offset``, mean plus and
minus 3 sigma). Every figure below comes from
``signoff sim signoff/lowpass.toml offset --corner tt --samples 30`` or from
the offset row of a whole ``signoff run signoff/lowpass.toml``.

2. Attempts
===========

The attempts are listed below with the netlist each was run on.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - No.
     - Change
     - Result (3 sigma about the mean)
     - Netlist
   * - 1
     - First circuit: mirror units of 4 um2 in weak inversion, core pair
       W20 L10 with its gate at VDD.
     - -186 / +229 nA, sigma 69 nA
     - schematic
   * - 2
     - Mirrors resized against gate area (class-A pfet W=8 L=12, signal
       nfet W=0.7 L=11, larger pmos path and replica, IOUT as an nmos
       copy): mirror gate area 17,600 to 43,100 um2.
     - -179 / +147 nA, sigma 54 nA (with the first core)
     - schematic
   * - 3
     - Equal-gate core with M1 and M2 units of W=3 L=18 (nine times the
       gate area), M1's class-A current lowered from 2.4 to 1.9 uA, which
       lowers gms2 from 25 to 22 uS, and in_stage on VBA.
     - -181 / +158 nA, sigma 57 nA (with RZ and the re-tuned bias of
       doc/attempts/cutoff.rst, attempt 6)
     - extracted int_bal
   * - 4
     - in_stage alone, three forms, none kept: (a) pfet units W=16 L=4
       (four times the area, same W/L) and nfet sinks W=12 L=12; (b) nfet
       sinks W=12 L=12 only; (c) each pfet unit as 6 + 6 units of W=8 L=2
       in series (four times the area).
     - (a) -168 / +144 nA, in_stage alone 15.8 nA of sigma, but the class-A
       unit no longer tracks the L=2 VBA reference: 0.82 to 0.96 over the
       corners and crossings (row ``class_a_bias`` fails); (b) -184 / +159
       nA, in_stage alone 36.4 nA; (c) -173 / +162 nA, in_stage alone
       24.3 nA, class-A 1.046 to 1.104 (fails by 0.4% at ss, 125 C,
       1.98 V). Figures from ``signoff sim signoff/lowpass.toml offset
       --corner tt`` and ``startup --corner ss_cold,tt,ff_hot`` (for (a),
       the whole ``signoff run``)
     - extracted int_bal, schematic in_stage
   * - 5
     - in_stage's class-A pfets at W=19 L=4 x3 (4.75 times the area) and
       its nfet sinks at W=16 L=8, with bias_cgm's VBA reference MP8 drawn
       as the same unit (MP9 a half unit, W=9.5 L=4). MA1 as 8 x 8 units
       of W=1 L=0.18, MA2 W=80, RA 158 um (failures 65 to 68).
     - -197.3 / +166.5 nA, sigma 60.6 nA; in_stage alone 22.3 nA (36.2
       before). class_a_ratio 0.9935 to 1.0841 over the corners and
       crossings
     - extracted int_bal, schematic in_stage and bias_cgm
   * - 6
     - int_bal: sense pairs W=20 L=2 x20 (four times the area), followers
       M3/M4 x24, M19 to M21 W=16 L=16 and MA2, M15, M22, M23 W=4 L=8
       (four times), R1/R2 305 um and RZ 130 um; layout with interleaved
       pairs and core B translated. Not kept.
     - -182.5 / +176.8 nA, sigma 59.9 nA; int_bal alone 14.3 nA (37.3
       before). With attempts 5 and 7 the filter oscillated near 830 kHz
       (step overshoot 387% at tt, 247% at ss_cold); followers x8 and x12
       oscillated too, and x4 left 78% overshoot at ss_cold and -11 mV of
       core margin at ff_hot (``signoff sim signoff/lowpass.toml step core
       --corner ss_cold,tt,ff_hot``)
     - extracted int_bal (schematic for the x8 and x12 trials)
   * - 7
     - Coefficient mirrors: class-A sources W=13.9 L=20 (2.9 times the
       area; coef3 W=14.7), their cascodes W=8 L=4, nmos units W=0.8
       L=12.6 (1.3 times), pmos units W=3.5 L=7 (1.5 times, W/L 0.5) with
       W=16 L=2 cascodes, nref diode and sinks W=4 L=20 (failures 63 and
       64). Unit counts unchanged. Not kept: with attempt 5 the start-up
       took 67.4 us at ff_hot (failure 73).
     - -180.0 / +150.8 nA, sigma 55.1 nA; the mirrors alone 27.7 nA (32.6
       before)
     - extracted int_bal, schematic mirrors
   * - 8
     - For the headroom rows, with attempt 5: int_bal's sense pairs W=10
       L=1.5 x20 (1.5 times the area), followers W=8 L=0.5 x8, RZ 85 um,
       tail W=8.2, and the layout of R26 (pairs ABBA between dummies, core
       B translated); the mirrors' pmos-side units W=3.5 L=7 under W=8 L=1
       cascodes and class-A cascodes W=4 L=2 (class-A sources unchanged);
       bias_cgm of supply attempt 2 (doc/attempts/supply.rst). Kept.
     - -136.6 / +143.8 nA, sigma 46.7 nA (whole ``.ci/run`` of 5ef672c);
       int_bal alone 23.5 nA (37.3 before), the mirrors alone 37.4 nA
       against 37.6 nA for their former sizes under the same device order
     - extracted int_bal, schematic mirrors and bias_cgm

Each row of attempts 5 to 7 was run with that attempt's change alone on the
netlists of attempt 3 (``signoff sim signoff/lowpass.toml offset --corner
tt --samples 30``), and the group figure with mismatch switched off in every
other cell. A sample's draws follow the order of the devices in the netlist,
so adding devices to one cell gives the cells after it other draws under the
same seed: whole rows of different attempts are not sample-by-sample
comparisons, and a 30-sample sigma is itself uncertain by about 13%.

3. Where the offset comes from
==============================

The breakdown below was made for attempt 2 with 30-seed runs of a scratch
copy of the offset deck, mismatch switched on in one group of subcircuits at
a time (the same seeds as signoff's samples; with every group on it gives
signoff's first sample exactly).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Mismatch only in
     - Sigma at IOUT (nA)
     - Mean (nA)
   * - coef1 to coef4, first circuit
     - 71.6
     - -17.7
   * - coef1 to coef4, attempt 2
     - 41.1
     - -2.6
   * - the four int_bal (cores and subtractors)
     - 33.0
     - -5.2
   * - in_stage
     - 34.9
     - -8.6
   * - bias_cgm (12 seeds)
     - 0.0
     -
   * - coef1 to coef4, attempt 3
     - 32.6
     - -4.9
   * - the four int_bal (extracted), attempt 3
     - 37.3
     - -9.3
   * - in_stage, attempt 3
     - 36.2
     - -3.0
   * - in_stage, attempt 4 (a)
     - 15.8
     - -2.6
   * - in_stage, attempt 4 (b)
     - 36.4
     - -3.8
   * - in_stage, attempt 4 (c)
     - 24.3
     - -3.6

The rows for attempts 3 and 4 were made the same way on the netlists of
those attempts at tt (scratch script, the 30 seeds of signoff's samples;
signoff's own figure with every group on is sigma 56.6 nA for attempt 3).

Each of the three groups alone was near the whole allowance (33 nA of sigma
for 100 nA at 3 sigma). The core share is a pair offset (about 0.8 mV sigma
for W=10 L=2 times 10 pfet pairs with their loads and degeneration) times
gms2, at the integrator inputs with DC gains of 1, 1.85, 1 and 0.77. The
mirrors' share is set by the class-A bias each copy cancels; class-AB copies
do not fit at ss, 1.6 V, -40 C (1.19 V of VSG plus 0.56 V of VGS).

4. What is left
===============

The committed netlist is attempt 8's: -136.6 / +143.8 nA at tt over the 30
samples, sigma 46.7 nA (whole ``.ci/run`` of 5ef672c). The row needs sigma
under about 29 nA. ``make offset-breakdown`` was started on this netlist,
and its run with every device's mismatch on gave signoff's own figures on
the first ten samples (to the digits printed), but it did not finish before
this commit, so the group figures above are the scratch runs named with
each attempt (the 30 seeds, mismatch switched off in every other cell).

Area has now cut in_stage's share to 22.3 nA and int_bal's to 23.5 nA. The
mirrors' copies at more area slowed the class-A bus past the start-up row
(failure 73), and the mirrors (about 37 nA under the present device order)
are now the largest group. The last lever of the plan, a lower class-A
bias per copy or a lower gms2 paid from the IM3 margin (-55.3 dBc worst
against -46), was not tried. The row stays listed in ``signoff/pending``.
