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
circuit was simulated in that review. Findings R12 to R18 come from a review
of the first circuit (its locked run and decks made from its run folders),
R19 to R23 from a review of the revised plan, and P1 to P4 from a second
reading of the plan that simulated nothing. R24 to R30 come from a review of
the corners and the drawn integrator, read on the netlists, the extracted
int_bal, the layout script, the model and the run folders of a whole
sign-off run, and R31 to R36 from a fourth review of the design at 244b6ff,
checked by runs. F86 and F88 are design failures found later in runs
(doc/failures.rst, 86 and 88). Each finding up to R30 was worked as a
concrete failing case, and the plan was changed before design work began;
R31 to R36 and the F rows were found on the design, and the table gives how
far each is taken. No limit of the specification was eased.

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
     - offset bench, row ``offset`` (missed, listed in ``signoff/pending``
       with ``doc/attempts/offset.rst``); core bench ``gms2_us`` and
       ``pair_vos_mv``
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
     - cmstep bench, rows ``cm_stability``, ``cm_shift`` and
       ``cm_settle``; tran and im3 records start after it has settled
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
     - ac bench, rows ``cutoff``, ``cutoff_crossings`` and
       ``cutoff_stretch``; the crossings of every block in
       ``doc/crossings.rst`` (``make crossings``)
   * - R6
     - At ss, -40 C and 1.6 V the core's pfet pair has no room for a
       cascoded tail, and an overload lifts its source out of range.
     - Serious
     - pfet pairs in their own well tied to their source, an uncascoded tail,
       and an overload case at ss_cold in the core bench.
     - every row at ss_cold; the overload bench, row
       ``overload_recovery`` at ss_cold (92.8 us, met since the start-up
       mend; ``doc/attempts/overload.rst``); headroom
       bench (``make headroom``, 27 mV at I4's tail at ss_cold, listed)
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
       ``supply_current`` and ``cm_settle``
   * - R11
     - The offset row has no corners key.
     - Minor
     - None needed: a row with samples and no corners runs at typical alone,
       as the specification asks.
     - offset bench, row ``offset``
   * - R12
     - The cutoff followed temperature (13.35 / 19.27 / 26.88 kHz at -40 /
       27 / 125 C at tt) because M2's gate sat at VDD and M1's at VGG, so
       gms1/gms2 followed mobility.
     - Serious
     - Equal gates on VGG for M1 and M2, and a correction of the
       constant-gm current for what is left of w0's drift (re-tuned after
       the class-A bias moved to VBA: failure 49).
     - core bench ``w0_krad`` at -40, 27 and 125 C at every corner; rows
       ``cutoff`` and ``cutoff_crossings``
   * - R13
     - At 125 C the core's source level, set by Iu R6, rose while the
       followers' VGS fell; M3 left saturation and the output clipped
       (-20.9 dBc at ff_hot).
     - Serious
     - The source level tracks an nfet VGS (a diode-connected nfet in the
       VGG replica), and every stack is held at VDSAT + 50 mV.
     - core bench ``margin_mv``, row ``core_margin``; headroom bench
       (``doc/headroom.rst``, where the pair and tail of I4 keep less than
       50 mV at ss_cold and ff_hot, listed); row ``im3``
   * - R14
     - At ss_cold the subtractor's pfet diode held IA near VDD - 1.17 V, so
       M1 left saturation (-37.8 dBc, 13.79 kHz).
     - Serious
     - Regulated (flipped-follower) subtractor inputs hold IA about
       0.25 V under VDD.
     - rows ``core_margin``, ``im3`` and ``cutoff`` at ss_cold; headroom
       bench ``margin_sub_mv``
   * - R15
     - Output offset twice the limit (sigma 69 nA) from mirror units of
       4 um2 in weak inversion.
     - Serious
     - Sigma broken down by source; larger mirror units and class-A bias
       from VBA. in_stage, the mirrors and the cores each need about four
       times their gate area; in_stage's larger units did not track the VBA
       reference, and the others are not resized yet
       (doc/attempts/offset.rst, sections 2 and 4).
     - row ``offset`` (listed in ``signoff/pending`` with its attempts in
       ``doc/attempts/offset.rst``)
   * - R16
     - A flat record gave ``im3_dbc = -inf`` with exit status 0, and the
       gain command an infinite rejection.
     - Serious
     - ``cayo.spectrum`` refuses a record whose measured tone is absent
       (flat, or far below the record's own level or the bench's floor),
       and any ratio with no finite level.
     - ``tests/test_spectrum.py`` (flat and near-zero records in both
       commands)
   * - R17
     - The damped model built from the lone core bench gave 17.3 kHz
       against 19.3 kHz on the transistors.
     - Serious
     - Stage benches hold each int_bal between the cells of its filter
       position (bench/model_stages.cir), and the model carries what they
       show the lone core lacks: each node's drain losses in its
       integrator's transfer, every copy's pole, and each integrator's
       excess delay (doc/failures.rst, 52 to 54).
     - model bench (cayo/fit.py), row ``model_cutoff`` at every corner;
       ``tests/test_model.py`` and ``tests/test_fit.py`` (known answers)
   * - R18
     - ``make`` ran the typical benches one call at a time, and the leaf
       schematics were grids of labelled devices.
     - Minor
     - One ``signoff sim`` call with ``-j`` for all typical benches.
       psti_core and subtractor are drawn with wires in signal-flow order,
       VDD at the top and VSS at the bottom, and exported as figures for the
       datasheet.
     - ``make`` (Makefile target ``benches``); ``make schematic-figures``
       (doc/plots/psti_core_sch.png, doc/plots/subtractor_sch.png); LVS of
       ``signoff run signoff/integrator.toml`` on the redrawn netlists
   * - R19
     - With equal gates M2's triode term sets IM3: at the first circuit's
       sizes IF2 was 0.95 uA and one int_bal gave -42.4 dBc.
     - Serious
     - M2 is two units of M1 on the same gate and source, so IF2 = 2 IA,
       3 uA or more at the lowest bias.
     - core bench ``if2_ua``, row ``core_if2``; ``core_im3`` (stretch);
       row ``im3``
   * - R20
     - Class-A branches at 1.5 times their peak where the bias falls to
       0.83 of typical need about 165 uA in all.
     - Serious
     - Class-A branches take VBA, a bias meant to stay within 0.95 to 1.1
       of typical at every corner and crossing; the constant-gm current
       serves only the pair tails.
     - classa bench, row ``class_a_bias`` at every corner and crossing;
       startup bench, row ``supply_current``
   * - R21
     - The copies gave 64 of the 69 nA of offset sigma; buying it back
       with area needed about 8.8 times the first circuit's mirror gate.
     - Serious
     - Offset budgeted against gate area (0.3 mm2 for the filter).
     - row ``offset`` (listed, with its breakdown in
       ``doc/attempts/offset.rst``)
   * - R22
     - The integrator input had no voltage window at ss_cold (-0.26 V
       between the copy sinks' compliance and the pair's ceiling).
     - Serious
     - Uncascoded, low-VDSAT sinks on the integrator inputs and a sense
       pair with room; IN is a stack of the headroom table.
     - headroom bench ``in_floor_mv``; mirror bench compliance figures;
       ``doc/headroom.rst``
   * - R23
     - 19.1 kHz at typical becomes 26.2 kHz at low R and C, -40 C.
     - Serious
     - Typical cutoff centred in the window under the kit's spread (18.44
       kHz at tt on the extracted int_bal), and no spread of the design's
       own beyond it: RZ in series with each C1 cancels the integrators'
       excess phase, so section B's Q no longer rises with the corner, and
       the CTAT share holds w0 over temperature (doc/attempts/cutoff.rst,
       attempt 6).
     - rows ``cutoff`` and ``cutoff_crossings``
   * - R24
     - Over the 30 mismatch samples at tt the supply current is 146.5 uA
       mean with a sigma of 13.9 uA, and 11 samples exceed 150 uA. Every
       class-A unit follows bias_cgm's MA1 (W=1 L=0.18), and the supply row
       reads the nominal die alone.
     - Serious
     - MA1 as an array of the short unit (24 x 24; a long unit lost the
       corner shift that cancels RA's spread, failure 66) and the
       constant-gm mirrors at four times the area: sigma 13.9 to 2.10 uA.
       The supply's mean + 3 sigma over the samples is a project row, still
       missed by about 2 uA (doc/attempts/supply.rst).
     - row ``supply_mismatch`` (offset bench, 30 samples at tt); open in
       ``signoff/pending``
   * - R25
     - The model fed with the lone core bench's w0 and w1 gives 14.29 /
       17.82 / 23.39 kHz against 14.51 / 18.44 / 25.19 kHz on the
       transistors (ss_cold / tt / ff_hot), so ff_hot misses the 5% row.
     - Serious
     - The model bench fits every parameter from stage benches that drive
       and load each int_bal with the real coefficient cells of its filter
       position. Each copy's gain and pole (its phase at 20 kHz is printed)
       and each integrator's excess delay enter the model. No parameter is
       fitted on lpf4, whose ac deck only gives the cutoff to compare.
     - model bench, row ``model_cutoff`` at every corner;
       ``tests/test_fit.py``
   * - R26
     - A linear gradient across int_bal. Core B is core A's mirror image and
       each sense pair is two side-by-side blocks, so the pairs' gradient
       offsets add at INP - INN.
     - Serious
     - Each sense pair is placed ABBA (M7 M8 M8 M7) about its centre with
       dummies at both ends and R1 and R2 beside it, M20/M21 and M22/M23
       are interleaved between dummies, and core B is a translated copy of
       core A (layout/int_bal.tcl). DRC clean and LVS match.
     - ``tests/test_layout_matching.py`` (placement order read from the
       script; planted case ``tests/faults/layout_pair_side_by_side.patch``);
       ``signoff run signoff/integrator.toml`` (DRC, LVS)
   * - R27
     - At ss_cold both gmin methods fail and source stepping finds the
       operating point of the ac, noise, step, tran and im3 benches. No
       bench but startup would notice a wrong point.
     - Serious
     - Every bench that starts from an operating point includes
       bench/bias_check.spice: a nominal bias_cgm is solved alone with the
       bench's supply at 0 V, then the bench's own bias is compared on the
       six bus voltages and the two reference drops. Beyond 1% (5% of VDD
       on the bus alone on a mismatch sample, failure 70) the bench prints
       a failing main figure, or writes no record for its spectrum step;
       the model bench refuses such a stage run.
     - ``bias_error_pct`` of every bench; fault ``bias_zero_state``
       (cutoff fails); failure 71 (startup_pullup_off by hand)
   * - R28
     - coef4's pmos copies M5 and M20 (W=2 L=8) keep -15.1 mV of VDS - VDSAT
       at ss_cold at the two-tone full scale.
     - Serious
     - The mirrors' and in_stage's headroom are project rows read by the
       im3 bench, and the core's sense pair and tail are read by the core
       bench's replicas. The pmos-side units are W=3.5 L=7 (W/L 0.5) under
       W=8 L=1 cascodes and the class-A cascodes W=4 L=2, with the
       class-A sources unchanged (larger ones had slowed the start-up,
       failure 73). The core's followers are W=8 L=0.5 x8 and its sense
       pairs W=10 L=1.5 x20 (failures 77 to 79).
     - rows ``mirror_margin``, ``input_margin`` and ``core_margin`` at
       every corner; doc/headroom.rst
   * - R29
     - Offset sigma 56.6 nA at tt (mirrors 32.6, int_bal 37.3, in_stage
       36.2). Only the copy devices of the mirrors count, because an input
       diode's error reaches the forward and feedback copies alike.
     - Serious
     - Gate area in order on in_stage's class-A units (attempt 5), the
       copy devices (attempt 7, not kept) and the sense pairs (attempts 6
       and 8): sigma 46.7 nA in the whole run of 5ef672c. The IM3 lever was
       not tried; the row is still missed.
     - open: row ``offset`` (listed in ``signoff/pending``,
       ``doc/attempts/offset.rst``, ``make offset-breakdown``)
   * - R30
     - ``make`` printed every project row as binding with no limit, and
       every netlist as a schematic although int_bal is extracted.
     - Minor
     - The results table reads each row's kind and limit from the
       configuration that ran (specification, project, stretch) and names
       the extracted cells of each run.
     - ``make table`` (cayo/results.py); ``tests/test_results.py``
   * - R31
     - With each MOS corner run with the other passive corner the class-A
       unit falls to 0.78 to 0.80 of design (ff, high R and C) or rises to
       1.34 to 1.37 (ss, low R and C), the cutoff falls to 13.96 kHz (ff,
       high R and C, -40 C, 1.6 V), a mirror device sits 26 mV in triode
       and core_if2 falls to 2.59 uA.
     - Serious
     - The locked limits gained ss_cold_low_rc and ff_hot_high_rc, so every
       row runs at five corners. The class-A reference and the cutoff have
       had no design work at those corners yet.
     - open: rows ``class_a_bias``, ``cutoff_crossings``,
       ``mirror_margin``, ``core_if2`` at the crossed corners (listed in
       ``signoff/pending``); ``model_cutoff`` met at all five corners since
       the start-up mend (whole ``.ci/run`` of 0bf903b)
   * - R32
     - A front end returned to VSS in place of VCM gives OUTP no signal: the
       passband falls by about 6 dB and half the source's common mode
       reaches I1.
     - Moderate
     - Taken in part: the datasheet's application section says that the
       source must return to VCM, which carries no current of its own. The
       ac case with the source returned to VSS was not built.
     - open: no bench yet (``vcm_to_vss_case`` in ``signoff/pending``)
   * - R33
     - The start-up figure timed bias_cgm's ns and sa alone; the buses and
       the cells' own currents were not judged.
     - Serious
     - The startup figure times every bias branch of bias_cgm, a core's
       tail and M1 in each int_bal, the class-A units and the supply
       current (F88).
     - startup bench, row ``startup`` (not met, listed in
       ``signoff/pending``)
   * - R34
     - The 830 kHz oscillation of wider followers (failure 72) is not
       traced to a loop, and no bench probes the core's local loop.
     - Serious
     - Not taken yet: a loop-gain probe on the core's local loop and on one
       leapfrog section, held as a project row.
     - open: no bench yet (``loop_gain_probe`` in ``signoff/pending``)
   * - R35
     - Supply over the mismatch samples 152.3 uA at mean + 3 sigma; the
       class-A unit sits at 0.99 to 1.08 of design and about 117 uA of the
       supply scales with it.
     - Moderate
     - Not taken yet: the class-A design value set where the headroom of
       the lowest corner needs it.
     - open: row ``supply_mismatch`` (listed in ``signoff/pending``)
   * - R36
     - Offset sigma 46.7 nA against about 29 nA allowed; in_stage and
       int_bal alone give 32.4 nA.
     - Serious
     - Not taken yet: a sigma budget by device group, met by several
       levers together.
     - open: row ``offset`` (listed in ``signoff/pending``,
       ``make offset-breakdown``)
   * - P1
     - A bias stuck in its zero state passes the start-up row (settling
       timed against its own final value) and the supply row (a maximum
       alone).
     - Serious
     - The startup bench settles against the working operating point's
       current at the same corner, fails a final value more than 1% off,
       and checks that a small input step reaches IOUT after the ramp.
     - startup bench, rows ``startup``, ``startup_step`` and
       ``startup_branch``
   * - P2
     - A common-mode loop of gain 1 or less passes ``cm_stability`` (no
       overshoot) while the cores shift by microamps.
     - Serious
     - The cmstep bench applies the 130 nA error and prints each core's
       output shift and the settling time.
     - cmstep bench, rows ``cm_shift`` and ``cm_settle`` at every corner
   * - P3
     - A constant-gm class-A bias falls to about 0.68 of typical cold, so
       class-A margin and supply cannot both be met.
     - Serious
     - A class-A bias nearly flat over corners (VBA) for the class-A
       branches; the constant-gm current only for the pair tails.
     - as R20
   * - P4
     - A copy that leaves its bias as common mode puts microamps into a
       loop sized for 130 nA, driving both cores to a rail.
     - Serious
     - Every copy cancels its own bias before the integrator input.
     - mirror bench residues (under 10 nA at typical); cmstep rows
   * - F86
     - A 40 us supply interruption at 1.6 V and -40 C left the bias dead,
       drawing 605 uA.
     - Serious
     - Start-up senses the multiplier's own branch, with an always-on
       pull-up and a ramp kick.
     - restart bench, rows ``restart`` and ``restart_supply``
   * - F88
     - After a 10 us ramp, cores, VGG and supply settle 89 to 200 us.
     - Serious
     - Partly mended: C1 pull-up, common-mode gain 3, slower kick; 39.5 to
       62.3 us.
     - startup bench, row ``startup`` (pending)
