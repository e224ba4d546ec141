.. ----------------------------------------------------------------------------
.. failures.rst : design failures met and mended
.. ----------------------------------------------------------------------------

=============================
Cayo-Lowpass design failures
=============================

1. Log
======

Each failure met while the circuits were designed is kept below with its cause
and the fix. Figures name the run that showed them.

Runs named ``signoff sim`` used ``signoff/lowpass.toml`` on the schematic
netlists. The other runs were scratch ngspice decks of one block at typical
(tt, 1.8 V, 27 C) unless a corner is named. None of the scratch decks is kept.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failure
     - Cause
     - Fix
   * - 1
     - A lone psti_core found no operating point.
     - An open integrator has no DC solution inside its rails.
     - The core is characterised inside int_bal, whose common-mode loop sets
       its level.
   * - 2
     - The two-tone core transient saturated before the record began.
     - Cosine tones start at their peak, so the operating point saw DC into
       an open integrator.
     - The tones are switched on at 200 us, after settling.
   * - 3
     - Device ratios were ignored in hand-written scratch netlists.
     - On the kit's devices ``mult`` alone scales only the mismatch.
     - ``m`` is given as well, as the kit's xschem symbols write it.
   * - 4
     - An nfet of L = 40 um had no model.
     - The kit bins end at L = 20 um.
     - Lengths kept at 20 um or less.
   * - 5
     - Core IM3 was -37 to -40 dBc at in-filter amplitudes.
     - The weak-inversion pfet sense pair is nonlinear over the vDS2 swing.
     - 1 Mohm of res_high_po degeneration on each side, -47 dBc; Gm then
       tracks 1/R.
   * - 6
     - The core had 5 degrees of excess phase at 20 kHz.
     - A large (80 um2) mirror load put its pole low.
     - Load of W = 2 um, L = 10 um, 2.2 degrees.
   * - 7
     - M1 had 30 mV of VDS margin at typical.
     - High-density pmos diodes at the subtractor input sat too low.
     - Half-density pmos units, 60 mV of margin at typical. At ss, -40 C,
       1.6 V M1 still left saturation in a run with ideal bias references,
       before the source level was lowered (No. 22); not rerun since.
   * - 8
     - coef1 FBN had H2 of -52 dBc at full scale.
     - An nmos cascode at reference density left saturation with the pin at
       0.33 V.
     - Wide weak-inversion cascode (W = 3 um, L = 2 um), -67 dBc.
   * - 9
     - Mirror gains 0.5 to 1% low with self-biased cascodes.
     - The bottom devices sat at only 0.10 to 0.15 V.
     - Cascodes on VBNC again.
   * - 10
     - Positive mirror outputs had 1.4 to 1.7 MHz of bandwidth.
     - Too much gate area on the pmos diode node.
     - pmos signal unit W = 1 um, L = 4 um, 2.1 MHz or more.
   * - 11
     - Mirror input node at 0.57 V at full scale, below its range.
     - nmos unit W = 1 um, L = 8 um ran at too low a density.
     - W = 0.5 um, 0.60 to 0.72 V.
   * - 12
     - Source currents read 25 to 30% wrong in a static transient at -40 C.
     - Trapezoidal integration.
     - ``.options method=gear`` in the benches that read DC currents
       (startup, offset).
   * - 13
     - ngspice stopped at ss on a pfet of W = 0.42 um, L = 20 um.
     - The model's Pclm goes negative there.
     - W = 0.55 um.
   * - 14
     - The weak-inversion beta multiplier gave Iu/T of -1000 ppm/K.
     - The resistor's temperature coefficient and the core's own drift add.
     - A nearly flat bleed current, VBN/R2, from the reference node: 63 ppm/K
       box coefficient of Iu/T.
   * - 15
     - The start-up pull-up drew 135 nA once started.
     - Four long pfets in series still conducted.
     - Pull-up gated from VGG, off once the bias runs.
   * - 16
     - in_stage gain 1.4% low.
     - The copy's VDS moved with current while the sink's did not.
     - W/L 8/8 devices and wider cascodes, 0.35% low.
   * - 17
     - in_stage peaked to 1.17 at 1.8 MHz.
     - The front end's 2 pF on IIN in the follower loop.
     - About 2 pF of MIM on each follower gate.
   * - 18
     - An ac deck found the zero-current state of the bias.
     - A PWL supply is 0 V at the operating point.
     - A DC supply in every deck that starts from an operating point.
   * - 19
     - The core bench's IM3 record was refused as not coherent (8.9989
       periods at 4.5 kHz).
     - ``.options interp`` left out the first point of the record.
     - The record is linearized from its start time, 8000 points.
   * - 20
     - The filter's cutoff was 21.9 kHz and its step overshoot 15.4%
       (``signoff sim ... ac`` and ``step``, tt) with d1 to d4 at their
       nominal values.
     - The integrators in the filter run faster and with more excess phase
       than the lone core bench shows (w0 121 krad/s, w1 = -0.02 w0). After
       the fix the damped-integrator response from the core-bench fit
       (117.05 krad/s, -0.0195 w0) gives 17.4 kHz against 19.2 kHz
       (before the changes of No. 23; 17.3 against 19.3 kHz after them).
     - Integrating capacitor 9.2 to 9.95 pF, degeneration trimmed for
       19.2 kHz, d3 set to 15/17 from the step bench: 11.3% overshoot. The
       gap between the core bench and the filter is left to the model.
   * - 21
     - Supply current 153 uA at typical (``signoff sim ... startup``).
     - Each core carried 3 Iu of class-A bias for its input.
     - 2 Iu per core, 145 uA. I1 then holds a full-scale 2 uA alias-band
       input with a margin of 1.1 rather than 1.5.
   * - 22
     - The filter was dead at ff_hot and at 125 C (gain -81 dB at 1 kHz).
     - The VGG replica put the core sources at Iu*R6, 0.45 V at 27 C and
       0.62 V at 125 C, so the followers M3 and M4 left saturation.
     - R6 shortened for 0.38 V at 27 C. Every corner now filters; the cutoff
       at ss_cold is 13.6 kHz (listed in ``signoff/pending``).
   * - 23
     - Input-referred noise 4.13 nA at 27 C (``signoff sim ... noise``, tt).
     - The noise of each core's pair load (M9, M10) reaches the input
       multiplied by gms2/Gm, and for a given w0 that ratio is
       gms1/(w0 n C), with C already at its 10 pF budget.
     - 1.4 Mohm of res_high_po under M9 and M10 (2.77 nA), then M1 and its
       VGG replica lengthened from 4 to 6 um for a lower gms1, with the pair
       degeneration cut to 0.6 Mohm to hold w0: 2.38 nA at 27 C and
       1.78 nA at 125 C.
   * - 24
     - Output offset 367 nA at 3 sigma over 30 samples, before the changes
       of No. 23; -186 to +229 nA (sigma 69 nA) after them.
     - Broken down by source later (``doc/attempts/offset.rst``): the
       mirrors, the cores and in_stage each give 33 to 41 nA of sigma.
     - Open (``signoff/pending``, three attempts recorded).
   * - 25
     - The first circuit's mirrors gave 71.6 nA of output offset sigma (30
       seeds, mismatch in the mirrors alone, scratch copy of the offset
       deck).
     - Units of 4 um2 in moderate inversion, a pmos-side path and bias
       replica of few units, and IOUT single-ended through the whole path.
     - Larger units (class-A pfet W=8 L=12, signal nfet W=0.7 L=11), a larger
       path and replica in coef1 and coef2, IOUT as an nmos copy of the
       input: 41.1 nA.
   * - 26
     - Without their cascodes the mirror sinks left -15.6 nA of common mode
       per pair at tt (mirror bench).
     - The sinks sat at 0.37 V while the input diodes had 0.28 V across them.
     - Diode cascodes W=12 L=1 lift the diodes to the output level: -3.9 nA.
   * - 27
     - A W=1 L=16 signal unit pushed the cutoff to 26.06 kHz at ff_hot (ac
       bench).
     - The larger gate area on the integrator input lowered the mirror's
       input pole, which adds phase in the loops.
     - W=0.7 L=11, the same density and compliance: 25.50 kHz.
   * - 28
     - The shifted follower loop of the core oscillated, S1 swinging 0.17 to
       0.92 V at idle (core bench, tt).
     - The level shifters M15 and M16 added a pole inside the flipped-
       follower loop.
     - MOS capacitors of 0.85 pF (nfet W=10 L=10) on D3 and D4.
   * - 29
     - R3 and R4 at 2.8 Mohm lifted PD to 1.02 V at 125 C, M7 left saturation
       and w0 fell to 88 krad/s (core bench, tt at 125 C).
     - The load degeneration's drop grows with temperature.
     - Back to 1.4 Mohm.
   * - 30
     - With the common-mode loop's sinks M22 and M23 at L=16, a 130 nA error
       moved IA by 1.38 uA (core bench).
     - 60 nA left in M20 left the loop too little range.
     - Restored to W=2 L=4, two units.
   * - 31
     - At 1.6 V the cascode of the VGG replica had no room and the core's
       source level fell 68 mV (core bench, ss_cold).
     - Replica stack taller than the supply allows at ss.
     - Cascode MPC6 removed; MP6 takes two VBA units.
   * - 32
     - The equal-gate core with nfet_01v8_lvt followers was committed on the
       way (followers M3 and M4).
     - The specification allows only nfet_01v8, pfet_01v8, res_high_po and
       cap_mim_m3_1.
     - Followers on nfet_01v8, four units of W=4 L=1.
   * - 33
     - A constant-gm copy used as class-A bias ranged from 0.69 to 1.50 of
       typical over the corners and crossings (bias_cgm scratch deck).
     - The resistor's process spread and the constant-gm temperature law.
     - A beta multiplier of a short, narrow nfet diode and a wide weak-
       inversion nfet over res_high_po (VBA): 1.00 to 1.07.
   * - 34
     - The filter's own operating point at ss_cold failed, or landed half
       started with VBNC at VDD (startup bench).
     - The whole filter is a hard DC problem at 1.6 V and -40 C.
     - The working point comes from a second bias_cgm on a steady supply,
       solved on its own.
   * - 35
     - The in_stage copy cascodes were out of saturation, -44 mV at ff, 125
       C, 1.6 V (scratch headroom deck).
     - I1's input sits at only 0.25 to 0.40 V.
     - No cascode on the copies, narrower common-gate devices.
   * - 36
     - The VBP bus reached 1% only 110 us after the ramp at ss_cold, and the
       class-A start-up waited on it (startup bench, 41.9 us).
     - One Iu drives about 25 pF of gates.
     - A kick (MS11) pulls VBP down while the start-up node is high: 19.2 us.
       A slower 2 mV disturbance at about 90 us remains (settle_bus_us, no
       row).
   * - 37
     - The core bench's margins and M1 current were read as device
       parameters, which an extracted netlist does not keep.
     - Devices are renumbered by extraction; only nets keep their schematic
       names.
     - Bench replicas of M1 and the followers, driven from the probed nets;
       the full headroom table moved to a schematic-only bench.
   * - 38
     - The cmstep overshoot, read on V(IA) + V(IB), moved only 0.1 mV with
       the regulated subtractor inputs.
     - The regulated inputs hold IA and IB nearly constant.
     - The bench reads the two core output currents through M1 replicas.
   * - 39
     - After the flat class-A reference was merged, the supply at tt was 167
       uA (``signoff run signoff/lowpass.toml``).
     - The class-A branches had been sized while VBA was still a copy of the
       lowered constant-gm current; at its flat 1.015 uA every class-A branch
       drew about 15% more.
     - M1's class-A current lowered from 2.4 to 1.9 uA (M15 of the subtractor
       from 6 to 4 units), still IF2 of 3.5 uA or more: 148.8 uA.
   * - 40
     - The core bench took 4 uA peak at OUT (2 uA in each core) as full
       scale, so its margins read M1 clipping at ss_cold.
     - The internal full scale is 2 uA peak per branch, which is 1 uA in each
       core's M1.
     - Full scale set to 2 uA peak at OUT in the core and headroom benches.
   * - 41
     - With the flat class-A reference the cutoff at ss_cold fell to 12.9 kHz
       and IM3 to -39.6 dBc (``signoff run``, extracted int_bal).
     - The VGG replica then carried a flat current, so the core's source
       level no longer fell at ss_cold, and the tail M14 of I4's sense pair
       left saturation (-31 mV, headroom bench).
     - The replica is fed from VBP again: 13.9 kHz and -53.9 dBc at ss_cold
       (the cutoff is still listed, ``doc/attempts/cutoff.rst``).
   * - 42
     - Step overshoot 16.5% at ff_hot on the extracted int_bal (``signoff
       run``).
     - Section B's Q rose with the extracted parasitics and the mirror input
       poles at ff_hot.
     - d3 raised to 16/17 and d4 lowered to 23/24, MIM units of 27.2 um to
       recentre the cutoff: 14.5% at ff_hot, 11.8% at tt.
   * - 43
     - The overload recovery read 170 us at ss_cold even for a linear
       response.
     - The filter's own ringing after a 10 uA burst decays with the section B
       poles for longer than 100 us.
     - The same burst at 1 uA, scaled by ten, is taken as the linear
       response, and recovery is counted to 1% of the burst around it (still
       listed).
   * - 44
     - LVS of the drawn int_bal refused the schematic (``signoff run
       signoff/integrator.toml``).
     - The estimated wire loads CWIA and CWIB are ideal capacitors, which no
       layout can draw.
     - Removed from int_bal.spice; extraction brings the real wire
       capacitance.
   * - 45
     - The first dummy body rails of the layout lost their connection (LVS).
     - Magic cut no via where two via rectangles overlapped.
     - The rails are tapped in the gap beside each device.
   * - 46
     - Extracted snake resistors came out 3% long against the schematic.
     - The length rule taken from one four-segment test did not hold at ten
       segments; extraction reads nx (l + 0.13) - 4.29 um.
     - The script sets each segment from the schematic length with that rule
       (280 and 3000 um within 0.01%).
   * - 47
     - cmstep read 118 nA of common-mode shift at worst with an M1 replica of
       W=1 L=6 after M1 had become W=3 L=18 (found when the change was read
       again).
     - The replica's size is written in the bench and was not changed with
       psti_core.
     - Replica brought to W=3 L=18 (idle current 1.85 uA, as the core bench
       reads): 132.6 nA and 55.4 us at worst; the comment says the size must
       follow M1.
   * - 48
     - Cutoff 13.90 kHz at ss_cold and 26.53 kHz at ff_hot on the extracted
       int_bal (spread 1.91 against the window's 1.857), while the core
       bench's w0 spread only 1.75 (``signoff sim signoff/lowpass.toml ac
       core --corner ss_cold,tt,ff_hot``).
     - Each integrator lagged -90 degrees by about w/p, p near 1.7 Mrad/s at
       every corner: the pole of the sense pair's mirror load (M9 at 80 nA
       over R3 of 3.3 Mohm). The lag at the cutoff grows with the cutoff, so
       section B's Q rose from ss_cold to ff_hot (0.04 to 0.50 dB of
       peaking). d3 and d4 had been moved off their values to hold the step
       at ff_hot, which hid the cause.
     - RZ (65 um res_high_po) in series with C1 in each core cancels the
       lag; d3 and d4 back to 13/17 and 24/24. Cutoff 14.51 / 18.44 / 25.19
       kHz, 14.45 to 25.19 over the crossings and supplies.
   * - 49
     - Core w0 rose 6.5% from -40 to 125 C at tt once the class-A current
       came from the flat VBA (``signoff sim signoff/lowpass.toml core
       --corner tt --at temp=-40,27,125``).
     - The CTAT share had been tuned while M1's class-A current followed
       the constant-gm current; w0 depends on it by a slope of about -0.1,
       and on the tail current by about 0.5 (1/gm of the weak-inversion
       pair is half of 1/Gm).
     - RT1 800 um (was 1225) and MN5 W=1.3 (was 1.45): core w0 within 2.6%
       over temperature at tt; the filter's cutoff moves by -0.4%, +1.1% and
       +3.0% from -40 to 125 C at ss, tt and ff (1.6 V, extracted int_bal).
   * - 50
     - The tail M14 of I4 kept 27 mV over VDSAT at ss_cold after the CTAT
       re-tune (``make headroom``); a sense pair of W=10 L=1 times 20 to
       lower its VSG took M8 to -21.5 mV at ff_hot and raised w0 by 17%
       (``signoff sim signoff/lowpass.toml headroom core --schematic`` at
       the corners, with the pair edited).
     - The pair's VSG sets both ends of its window: low for the tail at
       ss_cold, high for M8's VDS at ff_hot.
     - Pair kept at W=10 L=2 times 10; the tail's 27 mV is listed under the
       headroom target in ``signoff/pending``.
   * - 51
     - in_stage's class-A unit read 0.82 to 0.96 of 1 uA over the corners
       and crossings (row ``class_a_bias`` of ``signoff run
       signoff/lowpass.toml``, schematic in_stage) with its pfet units at
       W=16 L=4.
     - The unit no longer matched the VBA reference (W=8 L=2 in bias_cgm);
       the two lengths move apart over the corners (not analysed further).
     - Units kept at W=8 L=2 (doc/attempts/offset.rst, attempt 4); a series
       stack of L=2 units tracked (1.046 to 1.104) but halved less.
   * - 52
     - The first stage bench (each int_bal between its source cell and its
       reading mirror) gave a composed cutoff of 18.75 kHz against 18.44
       on the transistors at tt (scratch composition of the measured
       transfers; ``signoff sim signoff/lowpass.toml ac --corner tt`` for
       the transistors).
     - The integrator transfer was taken against the current measured at
       the driver's port, which already lacks what the driver's own drain
       conductance takes from the swinging node, while the copy gains were
       taken into a fixed level.
     - A twin of each stage's source delivers its copy into the fixed level;
       each transfer is taken against the twin's current, so every drain's
       loss on a node belongs to its integrator. Composed: 18.441 kHz.
   * - 53
     - With real copy gains the fitted model gave 17.75 kHz at tt against
       18.44 (stage bench records of the model bench at tt).
     - Every copy lags by about w/p with p near 5 Mrad/s (the mirror's input
       node and the pmos stage), which raises the Q of both sections.
     - Each copy carries its fitted pole in cayo/model.py: 18.47 kHz.
   * - 54
     - At ff_hot the integrator fit gave a negative w1, and the model bench
       stopped (``signoff sim signoff/lowpass.toml model --corner ff_hot``).
     - What RZ leaves of the pair's pole is a delay of about 110 ns at
       ff_hot and a lead of about 85 ns at ss_cold; its w^2 term pulled the
       mean of Re(1/T) below zero.
     - The fit takes w1 and the excess delay together, and the model's
       integrator output is x - delay dx/dt: errors 0.36 / 0.18 / 0.07% at
       ss_cold / tt / ff_hot.
   * - 55
     - The model's IM3 was -77.4 dBc at tt against -56.5 dBc on the
       transistors, with the int_bal cubic fitted on the output alone.
     - The products of I2 and I4 lag the output cubic's by about 90 degrees
       and differ by 5 dB between 4.5 and 6 kHz: most of their distortion
       is a cubic of the state returned to the integrator input.
     - Each int_bal has both terms (a3 on the output, b3 returned to the
       input), fitted by least squares on both products: -56.8 dBc at tt.
       The fit of I1 and I3 stays poor (residual about 1.2 of the
       product), and both sit at a third of full scale in the filter.
   * - 56
     - Offset runs of the stage bench with mismatch took 90 to 130 s a
       sample, a DC sweep of the four inputs fell back to gmin stepping at
       every point, and a fixed-slope Newton search left stage 2 at -2.7 uA
       for one seed (model bench at tt).
     - Every op started with gmin stepping, and an open integrator rails a
       few tens of nA from its null, where a fixed slope overshoots.
     - The nominal operating point is given as a nodeset, and each stage
       steps until it brackets its null, then alternates bisection and false
       position (16 steps): 30 s to 2 min a sample, and each of 16 seeds
       nulled to within 0.2 nA at every integrator input
       (``signoff sim signoff/lowpass.toml model --corner tt``).
   * - 57
     - The model's output offset is 285 nA at 3 sigma at tt, against
       about 170 nA on the transistors (``make dynamic-range``, model bench
       at tt with 12 seeds; row offset of ``signoff run
       signoff/lowpass.toml``, 30 seeds).
     - An error common to every copy of one state (a mirror's input side)
       has no DC gain to IOUT in the leapfrog, because each loop nulls the
       input of its second integrator. The stage benches draw each mirror
       instance of a role on its own, so those common parts add at the
       nodes instead of cancelling.
     - Not mended. The model's offset stands as an upper estimate; per-cell
       error sources with their common and own parts would be needed
       (listed in ``signoff/pending``).
   * - 58
     - The model bench did not finish within its 20 minutes at tt and at
       ss_cold while other simulations shared the machine (``signoff sim
       signoff/lowpass.toml model --corner tt``, and the same at three
       corners).
     - Every op of the stage benches began with gmin stepping, which
       fails on this netlist (dynamic at every corner, true as well at
       ss_cold), so each op and each .noise took minutes before source
       stepping found the point. The 12 offset samples ran one after
       another.
     - The stage benches go to source stepping at once (``.options
       gminsteps=0``), which reaches the same node voltages within 10 uV at
       tt and ss_cold and cuts the linear bench at ss_cold from 9.5 to
       4 minutes. The offset samples run three at a time beside the tones
       deck, the filter's ac deck runs beside the stage benches, and the
       bench has 30 minutes.
   * - 59
     - The stopband read 57.56 dB at ss_cold from 100 kHz to 1 MHz, 1.1 dB
       better than the response itself (``signoff sim signoff/lowpass.toml
       ac --corner ss_cold``).
     - ngspice's ``meas ac ... max`` leaves out the last point of the sweep
       (seen on a small RC deck, whose maximum came from 955 kHz), and at
       ss_cold the least rejection lies at 1 MHz.
     - The bench takes the maximum of the gain vector over a mask that keeps
       every point from 100 kHz up: 56.44 dB.
   * - 60
     - A record of rounding noise with no tones passed the tone-presence
       check in 64.5% of 200 random draws; the near-zero test passed only
       because of its seed.
     - A tone had to carry 1% of the record's level, while one DFT bin of
       white noise holds about 2 / sqrt(N) of it (3% at 4000 points).
     - A tone must carry a tenth of the record's level. The tones of the
       core, coef and tran records at tt carry 0.67 to 1.0 of it, and their
       figures did not move.
   * - 61
     - Sense pairs of W=20 L=4 x10 with RZ unchanged (65 um): w1_ratio
       went to -0.024 at ss_cold and the tail M14 kept 18 mV of VDS - VDSAT
       (core bench, schematic).
     - Four times the pair's gate capacitance on IN, with the same VSG.
     - Pairs of W=20 L=2 x20 (four times the W/L as well as the area),
       followers M3/M4 x24, R1/R2 305 um and RZ 130 um: w1_ratio 0.019 /
       0.004 / -0.006 and the least core margin 62.5 mV (core bench,
       extracted int_bal, ss_cold / tt / ff_hot).
   * - 62
     - The first LVS of int_bal with core B translated did not match: VBP
       was shorted to the dummy rail on track 0 and core B's pfets had no
       VDD.
     - The mirrored core had shared its rails with core A; the translated
       copy kept core A's track order.
     - VBP moved to its own track (10), and core B's dummy rail climbs to
       VDD through a new spine slot (``signoff run
       signoff/integrator.toml``: DRC clean, LVS match).
   * - 63
     - pmos copies as W=8 L=8 units failed at ff_hot: cutoff 26.15 kHz
       and step overshoot 16.8% (``signoff sim signoff/lowpass.toml step ac
       --corner ff_hot``); with the nmos copies at W=1.27 L=20 as well,
       27.33 kHz and 20.8%.
     - Each mirror's pole moved down: its phase at 20 kHz went from -1.5
       to -2.7 degrees (-4.1 with both), and at ff_hot the cutoff and
       stability rows leave about 0.6 degree.
     - pmos units of W=3.5 L=7 (W/L 0.5, 1.5 times the area) with W=16 L=2
       cascodes; the area went to the class-A sources on VBA (W=13.9 L=20),
       which carry no signal.
   * - 64
     - pmos copies of W=2.5 L=10 with W=8 L=2 cascodes kept 13.4 mV at
       ss_cold (coef4 M20, headroom bench, schematic).
     - A VDSAT of 0.14 V at the peak current.
     - W/L 0.5 units and W=16 cascodes: 59.4 mV at ss_cold.
   * - 65
     - in_stage's class-A units and the VBA reference at W=16 L=4: supply
       165.3 uA at tt (startup bench).
     - The reference's VSG rose, and the long class-A copies on VBA in the
       coefficient mirrors and the subtractor (L=8 to L=20) ran 17% high.
     - The unit is W=19 L=4, which puts the long copies within 2% of
       their former current at tt, ss_cold and ff_hot.
   * - 66
     - MA1 of bias_cgm built from long units (W=0.42 L=8 x16 or x36, W=2
       L=4 x4, W=1 L=1) set the class-A unit to 0.68 to 1.36 of its value
       over the corners (scratch op of bias_cgm with a cascoded unit).
     - The kit shifts the threshold of a short device more over the
       corners; that shift was what cancelled RA's +-14% between ss with
       high R and ff with low R.
     - MA1 stays a W=1 L=0.18 unit, as 8 in series by 8 in parallel (64
       units): the class-A spread drops from 10.7% to 1.5% sigma (20
       seeds, bias_cgm alone), with the corner shift kept.
   * - 67
     - A 4 x 4 array for MA1 gave a class-A unit of 1.105 at ff_hot, -40 C,
       1.98 V (scratch op).
     - Too little PTAT share from MA2 for the lower ratio.
     - MA2 W=80 and RA 158 um: 0.9935 to 1.0841 over the corners and
       crossings (startup bench).
   * - 68
     - in_stage's MSM kept 37.8 mV at ss_cold with the new pfet units
       (headroom bench, schematic).
     - The nfet sinks at W=8 L=8 needed more VDSAT than the room left.
     - Sinks at W=16 L=8: input_mv 59.8 / 82.4 / 119.8 mV at ss_cold /
       tt / ff_hot.
   * - 69
     - With the bias check the noise bench found no plot noise1 and the
       overload bench no vector tran2.linear (``signoff sim
       signoff/lowpass.toml noise --corner tt``).
     - ngspice numbers plots across all analyses, and the bias check's two
       operating points come first.
     - The noise bench reads the integrated plot as the current plot and
       the spectrum as the one before it; the overload bench keeps the name
       of its first plot in a variable.
   * - 70
     - On every offset sample the bias check failed (``signoff sim
       signoff/lowpass.toml offset --corner tt``): the class-A drop was up
       to 19% and the bus up to 1.9% of VDD away from the reference.
     - The reference is the nominal die, and each sample's bias carries its
       own mismatch.
     - On a mismatch sample only the six bus voltages are compared, within
       5% of VDD. Without mismatch the bus and both drops are held within
       1%.
   * - 71
     - The start-up pull-up's gate tied to VDD (``startup_pullup_off``
       applied by hand to a copy of the design before the sizes of offset
       attempts 5 to 7) failed no row of the ac, step, tran, im3, noise,
       cmstep or overload benches that the unpatched design meets, at
       ss_cold, tt or ff_hot, and their bias check read 0.002% to 0.01%
       (``signoff sim signoff/lowpass.toml ac step tran im3 noise cmstep
       overload --corner ss_cold,tt,ff_hot``). Missed were
       overload_recovery at ss_cold and tt (117.4 and 104.9 us, as without
       the patch) and noise and cutoff_stretch at corners where the
       command ran rows that are judged at tt alone.
     - Their operating point is solved without a start-up transient, and
       gmin or source stepping reaches the working point with the pull-up
       off. Only the startup bench, which ramps the supply, sees the kick
       missing (its fault run).
     - Nothing to mend. The bias check is proved on the planted fault
       ``bias_zero_state`` (bias bus held at the zero state), which fails
       the cutoff with a bias error of 100%.
   * - 72
     - With the int_bal of offset attempt 6 the filter oscillated near
       830 kHz: step overshoot 387% at tt and 247% at ss_cold (``signoff
       sim signoff/lowpass.toml step --corner ss_cold,tt,ff_hot``, with
       attempts 5 and 7), 318% with attempt 6 alone at tt. The core bench
       alone showed nothing.
     - The followers M3/M4 at x24 (and at x8 and x12, schematic trials);
       with x4 the filter still overshot 78% at ss_cold and the core margin
       fell to -11 mV at ff_hot. The loop that rings was not found.
     - int_bal back to the sizes and layout of attempt 3. The core bench
       keeps the replicas of the sense pair and tail that came with it.
   * - 73
     - With the mirrors of offset attempt 7 the start-up missed its row:
       67.4 us at ff_hot and 48.9 to 67.4 us over the corners (``signoff
       run signoff/lowpass.toml``, with attempt 5), against 13.9 us at
       ff_hot without them (``signoff sim signoff/lowpass.toml startup
       --corner ff_hot``).
     - The class-A sources of W=13.9 L=20 put 2.9 times the gate area on
       VBA, which the start-up branch charges.
     - The mirrors back to the sizes of attempt 3; R28 stays open
       (row mirror_margin in ``signoff/pending``).
   * - 74
     - ``.ci/run`` took 40.8 minutes on 8 cores with attempts 5 and 7 and
       the bias checks (lowpass configuration 2002 s), against 29.7 before.
     - Every bench solves two more operating points (the reference alone
       and its own), each with gmin then source stepping at ss_cold, and
       the larger devices of attempt 7 slowed every run.
     - The ac and noise benches drop their own explicit operating point,
       since each analysis solves one, and attempt 7 was taken out. The
       time of the next run is in the README.
   * - 75
     - With ``.options gminsteps=0`` in the bias check (source stepping at
       once, to save run time) the ac bench's bias check read 4.6% at
       ss_cold and 1.4% at ff_hot, and the bench printed a cutoff of 0
       (``signoff sim signoff/lowpass.toml ac --corner ss_cold,tt,ff_hot``).
     - Source stepping alone lands the whole filter on another solution at
       those corners. The stage benches of the model kept the option then,
       since their bias check passed with it (see 83).
     - The option was taken out of the filter benches. Run time is cut
       elsewhere (section 2 of the README).
   * - 76
     - The first ``make offset-breakdown`` on the committed netlist gave
       sigma 38.5 nA for the run with every device's mismatch on, against
       signoff's 60.6 nA for the same 30 seeds, and sample 1 read 4.3 nA
       against -68.9 nA.
     - cayo/breakdown.py passed signoff's start-up folder to ngspice as a
       relative path, and ngspice, started in each sample folder, ran
       without it (no hsa compatibility mode for the kit's models). The
       comparison with signoff's figures at the end would have refused the
       table.
     - The folder is passed as an absolute path
       (``tests/test_breakdown.py``).
   * - 77
     - The step bench with offset attempt 6's int_bal, one change taken
       back at a time (tt, schematic scratch copies): 18420% overshoot as
       built, 1143% with the former subtractor, 12.0% with the followers
       back at x4, 8.2% with the pairs back at W=10 L=2 x10, 17.5% with RZ
       back at 65 um.
     - The ringing of failure 72 needs the followers' gate load on VC, RZ
       at 130 um and the wide pairs' load on IN and S2 together; S2, PD and
       IN swing about 1 V peak to peak while VC moves 0.19 V. A pole at
       1/(RZ C_VC) near 1 MHz inside the loop S2, M8, VC, M4 is the likely
       cause; no loop-gain or pole-zero run confirmed it.
     - Followers of W=8 L=0.5 x8 (32 um2 of gate against 96 for x24) and RZ
       85 um: step overshoot 10.75 / 11.99 / 14.14% at ss_cold / tt /
       ff_hot.
   * - 78
     - Followers at L=0.25 left M8 29 mV at ff_hot; pairs of W=10 L=1 x20
       left it 38.5 mV (core bench, schematic scratch).
     - The kit's reverse short-channel effect raises VGS at L=0.25 over
       L=0.5; at L=1 the pair's VSG fell too little for M8.
     - Followers W=8 L=0.5 x8 and pairs W=10 L=1.5 x20: core margin 73.3 /
       184.5 / 67.4 mV.
   * - 79
     - The first extracted cut of the new int_bal (RZ 65 um, tail W=8.7)
       kept 70.1 / 186.9 / 69.9 mV of core margin but overshot 16.23% at
       ff_hot (``signoff sim signoff/lowpass.toml step --corner ff_hot``).
     - The wider devices cut the integrator's phase lead (w1 ratio at
       ff_hot +0.0056 to -0.0003, schematic).
     - RZ 85 um and the tail at W=8.2 to centre w0 again.
   * - 80
     - The first interleaved layout had 144 m2.2 spacing errors.
     - At L=0.5 the finger pitch brought the gate via too close to the
       drain and source stripe drops.
     - On devices with a finger pitch under 0.8 um the gate via is placed
       at the last gate.
   * - 81
     - With only the pmos side of the mirrors resized (W=3.5 L=7 under
       W=16 L=2 cascodes) coef3's class-A source M1 kept 48.5 mV at
       ss_cold (im3 bench).
     - Its cascode still had W/L 1.
     - Class-A cascodes at W=4 L=2 (W/L 2): 58.6 / 92.8 / 64.0 mV at
       ss_cold / tt / ff_hot.
   * - 82
     - The first bias_cgm of supply attempt 2 (MPT1 at the mirrors' L)
       lowered the core tail's margin at ss_cold from 22.0 to 18.0 mV.
     - VBP ran 0.6% high at ss_cold.
     - RT1 840 um and MN5 W=1.31 hold the VBP current within -0.44 to
       +0.17% over the corners and crossings (bias_cgm alone).
   * - 83
     - In the first whole ``.ci/run`` with the mirrors, int_bal and
       bias_cgm of this design, the model bench refused its stage run at
       ss_cold (bias 23% off the reference) and ff_hot (1.3%): source
       stepping failed on the stage netlist, which the stage benches used at
       once (``.options gminsteps=0``).
     - The new netlist converges differently, and source stepping alone
       lands the stage benches on another solution, as it did the filter in
       failure 75. A nodeset of bias_cgm solved alone did not help (23% at
       ss_cold, scratch).
     - The stage benches keep ngspice's default order, gmin stepping
       first: 0.02% at ss_cold (scratch operating point of the stage
       netlist).
   * - 84
     - In the same whole run the lowpass spec check alone took 1960 s on 8
       cores. The model bench at tt was the last to end: its linear bench,
       then the tones deck beside twelve offset samples of six or more
       operating points each, three at a time on a loaded machine.
     - The model's offset samples, which no row reads, ran in CI.
     - The samples run only with ``python3 -m cayo.fit --offset``, outside
       CI (``make model-offset``). The offset bench reads the operating point
       that its bias check solves (offset unchanged to 0.001 nA on four
       samples), and the model's tones deck steps at 0.5 us (model IM3
       -54.29 to -54.38 dBc at ss_cold). The next whole run (09eb2ff) still
       took 38.2 minutes (spec check 1870 s): with gmin stepping first
       (83) the stage benches' operating points took 7 minutes of the
       model bench's 20 at each corner. Not met; reusing the bias check's
       operating point in the stage decks and solving the trims with a dc
       sweep, which starts each point from the last, are the next steps.
   * - 85
     - The fault check of the whole ``.ci/run`` of 09eb2ff could not apply
       the planted patch coef3_unit_missing: 5 of its 6 hunks failed, and
       signoff reported the fault check as an error (SIGNOFF FAIL).
     - The patch was drawn on coef3.sch before the mirrors' pmos-side units
       and cascodes were resized, and its context lines no longer matched.
     - The patch was drawn again on the present coef3.sch (the same six
       d3 copy devices from 13 to 12 units). On a patched copy the step
       overshoot is 16.52% at ff_hot, 13.92% at tt and 12.41% at ss_cold
       (``signoff sim signoff/lowpass.toml step --corner ff_hot,tt,ss_cold``),
       so row stability fails at ff_hot as the fault requires.
   * - 86
     - After a 40 us supply interruption at 1.6 V and -40 C the bias did not
       restart, and the filter drew 605 uA against 155.5 uA at tt (518 and
       688 uA at ss_cold and ff_hot). PG, VBP and VBA sat at 0 V, VGG at VDD
       and the constant-gm current at zero (``signoff sim
       signoff/lowpass.toml restart --corner tt,ss_cold,ff_hot``, bench
       restart at -40 C and 1.6 V).
     - bias_cgm's start-up read the bias from stored voltages. Its sense
       device MS3 took VBN as gate, and C1 with the bus gates held VBN near
       0.5 V through the cold interruption, so st stayed low while the beta
       multiplier carried no current. Its pull-up was gated by VGG, and
       once the kick had pulled VBP down, MP6 drove VGG to VDD and turned
       the pull-up off for good, with the pmos cascodes cut off by VBPC.
     - The sense is a copy of the multiplier's own nmos branch (MS3 on NG
       under MS2 on VBNC), which conducts only while that branch does. The
       pull-up is 40 pfets in series with their gates on VSS (9 to 29 nA,
       gated by no bus), and a 0.2 pF MIM capacitor from VDD lifts st on
       every supply ramp, because the long pull-up alone took over 30 us
       to raise st from 0 V. Restart within 1% in 36.4 to 41.1 us at tt,
       ss_cold and ff_hot, supply back within 0.11%, start-up branches 28.5
       to 34.4 nA (``signoff sim signoff/lowpass.toml restart startup
       --corner tt,ss_cold,ff_hot``). Still missed at ff_hot_high_rc (56.4
       us, doc/attempts/restart.rst).
   * - 87
     - In the whole ``.ci/run`` of 405a41d the output offset over the 30
       samples at tt is -177.6 / +168.0 nA at 3 sigma, against -136.6 /
       +143.8 nA in the runs before the start-up change.
     - Not established. The change adds 41 devices to bias_cgm (the pull-up
       chain, the sense copy, the capacitor), and with fixed seeds the
       added devices also change the mismatch draw of every device after
       them, so the 30 samples are new draws.
     - None yet. The offset row stays listed; a breakdown by device group
       (``make offset-breakdown``) on the present netlist is the next run.
   * - 88
     - After a 10 us supply ramp from 0 V the cores, VGG's branch and the
       supply current settle within 1% only 89.2 to 200.5 us after the ramp
       at tt, ss_cold and ff_hot (126.7 us at tt), against 50 us. The
       startup figure had timed the constant-gm and class-A references
       alone, which settle in 28 us (``signoff sim signoff/lowpass.toml
       startup --corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc``,
       with the startup bench that times every bias current).
     - Each core's C1 is charged by its sense pair's 0.17 uA tail, so the
       cores run 4 uA off for tens of microseconds; the common mode then
       decays with the integrator's 13 us time constant, and VGG, pushed
       up 43 mV by the cores' gates, returns through the degenerated MN6.
       The class-A reference, overshooting from its kick, decays with
       about 9 us.
     - Partly mended: a pull-up MK on each core's C1, on while M3 is off;
       a common-mode loop of three times the gain (subtractor M18 three
       units of M17, M15 W = 2.45 um), both drawn in int_bal; the class-A
       kick MS9 at L = 5 um in place of 1 um, so that the class-A units no
       longer overshoot 4.3 times. 40.2 / 46.3 / 39.5 us at tt / ss_cold /
       ff_hot, 62.3 and 60.0 us at ss_cold_low_rc and ff_hot_high_rc
       (same command, extracted int_bal); VGG settles in 18.5 to 36.0 us.
       Still over 50 us at 125 C and 1.6 V and at the crossed corners,
       where the class-A bus (about 150 to 220 pF of gates on a 1 uA diode)
       and the coefficient cells' clipping while the class-A units come up
       hold the cores back. Seven attempts in doc/attempts/startup.rst; row
       startup stays in signoff/pending.
   * - 89
     - The first whole ``.ci/run`` of this start-up bench (3a0b29a) ended
       SIGNOFF FAIL: the fault check refused startup_kick_cap_vss.
     - The planted fault is meant to fail row startup, which now fails on
       the design itself, so the fault can catch nothing.
     - The fault stays, listed in signoff/pending until row startup passes;
       the next whole run (b072b8d) ended SIGNOFF OPEN.
   * - 90
     - With MK added to the layout, the startup bench would have timed a
       sense-pair device as core A's tail: Magic numbers the extracted
       devices in drawing order, and X177 and X60 became M8 and M7 of the
       cores.
     - The bench reads the extracted devices by name, and the names follow
       the layout script.
     - The bench reads X176 (M14) and X64 (M1); tests/test_startup_probes.py
       checks both against a fresh extraction, and fails when a layout
       change moves them again.
   * - 91
     - The whole ``.ci/run`` of 0bf903b ended SIGNOFF FAIL, and took 41.5
       minutes and 242.6 CPU-minutes (aim 200).
     - The fail: row model_cutoff, listed as pending for its missing figure
       at ff_hot_high_rc, now passes there (0.839%), and a pending row under
       which nothing fails is refused. The time: with that figure the model
       bench runs its whole fit at ff_hot_high_rc too, about 16 minutes a
       corner.
     - The row left signoff/pending. The model bench of the configuration
       runs with ``--linear`` (no tones bench, which only the cubic terms
       need; make dynamic-range and make model-offset run the whole fit),
       and the restart bench holds 150 us in place of 250 us before the
       interruption and after the return.

