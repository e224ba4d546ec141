.. ----------------------------------------------------------------------------
.. design_review.rst : review findings of the filter plan
.. ----------------------------------------------------------------------------

=====================================
Cayo-Lowpass design review findings
=====================================

1. Scope
========

The plan of the filter was reviewed before any circuit existed, by reading and
hand calculation against the specification and the kit's model files. No
circuit was simulated in that review. Each finding was worked as a concrete
failing case, and the plan was changed before design work began. No limit of
the specification was eased.

2. Findings
===========

The findings are listed below with the case that fails, its severity, the fix
taken in the plan and the bench and row that now cover it. A row named here is
run by ``signoff run signoff/lowpass.toml`` at the corners of the locked limits
file; rows that are not met yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Output offset of a plain design near 260 nA at 3 sigma (typical,
       30 mismatch samples): the core input offset (gms2 times the pair offset)
       and the DC gains of 1.85 and 0.77 at the inputs of I2 and I4 were left
       out of the budget.
     - Serious
     - Offset budget rebuilt by node with the DC gains, 7 nA sigma per
       source. Low gms2 (vDS2 of 100 to 150 mV at full scale), pair devices
       near 200 um2, long mirror devices.
     - offset bench, row ``offset`` (missed, listed in ``signoff/pending``);
       core bench prints ``gms2_us``; the pair offset figure is not built yet
   * - R2
     - The 1 Mohm source resistance returned to a rail draws 0.55 to 0.6 uA
       at no input, which reaches the output as offset.
     - Serious
     - lpf4 has a VCM port; in_stage holds IIN at VCM and the source returns
       to VCM.
     - every lpf4 bench returns the source to VCM; row ``offset``
   * - R3
     - The sum of the two core outputs has no loop, so a 3 sigma common-mode
       error of 60 to 140 nA times a leak gain of 20 clips M1.
     - Serious
     - A common-mode loop in every int_bal, within a quarter of the signal
       peak at 3 sigma and settled within 100 us.
     - cmstep bench, row ``cm_stability``; tran and im3 records start after
       it has settled
   * - R4
     - Fed with the wrong sign, section A has right-half-plane poles while
       the .ac magnitude is unchanged, so every .ac row passes.
     - Serious
     - int_bal is defined as inverting and each loop is wired as negative
       feedback (lpf4.spice). A step-response row replaces the .ac peaking
       row.
     - step bench, row ``stability``
   * - R5
     - With res_high_po at +514 ppm/K, high R and C at 125 C give 14.1 kHz
       and low R and C at -40 C give 25.8 kHz from a 19 kHz centre; the
       locked corners do not hold these crossings.
     - Serious
     - Temperature correction in bias_cgm, typical cutoff centred at
       19.1 kHz, crossings run outside CI. The stretch cutoff (17 to 23 kHz)
       is out of reach by analysis.
     - ac bench, rows ``cutoff`` and ``cutoff_stretch``; crossings not run
       yet (listed in ``signoff/pending``)
   * - R6
     - At ss, -40 C and 1.6 V the core's pfet pair has no room for a
       cascoded tail, and an overload lifts its source out of range.
     - Serious
     - pfet pairs in their own well tied to their source, an uncascoded tail,
       and an overload case at ss_cold in the core bench.
     - every row at ss_cold (cutoff and im3 miss there and are listed in
       ``signoff/pending``); the overload case of the core bench is not
       built yet (listed)
   * - R7
     - Class-A copies at 1.5 times each branch's peak need 48 to 58 uA in
       the mirrors, 146 to 159 uA in all against 150 uA.
     - Serious
     - Supply budget rebuilt to 139 uA.
     - startup bench, row ``supply_current``
   * - R8
     - Four integrators at -56 dBc and five mirror passes at -60 dBc sum in
       phase to about -39 dBc.
     - Serious
     - In-phase summing rule, -62 dBc per int_bal and -66 dBc per mirror pass
       at in-filter amplitudes.
     - im3 bench, rows ``im3`` and ``im3_stretch``; core bench ``im3_dbc``
   * - R9
     - Each core sized by the one-core formula gives a section DC gain of 4
       and internal signals of 8 uA.
     - Minor
     - w0 is int_bal's constant under balanced drive.
     - core bench ``w0_krad``; ac bench, rows ``gain_1k`` and ``cutoff``
   * - R10
     - A common-mode leak of gain 20 settles in about 1 ms, after the idle
       current and the records are read.
     - Minor
     - The common-mode loop settles within 100 us; idle current and the
       records are read after it.
     - startup bench (idle current read from 250 us), rows
       ``supply_current`` and ``cm_stability``
   * - R11
     - The offset row has no corners key.
     - Minor
     - None needed: a row with samples and no corners runs at typical alone,
       as the specification asks.
     - offset bench, row ``offset``
