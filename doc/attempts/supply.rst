.. ----------------------------------------------------------------------------
.. supply.rst : attempts at the supply row over mismatch
.. ----------------------------------------------------------------------------

=======================================
Supply current over mismatch: attempts
=======================================

1. Row
======

The specification limits the supply current to 150 uA at 1.8 V and 27 C. The
locked row reads the nominal die (startup bench). The project row
``supply_mismatch`` holds the same limit at mean + 3 sigma over the 30
fixed-seed mismatch samples at tt, read by the offset bench (figure
``offset.supply_ua`` of each sample), because the supply moves from die to
die with the class-A bias.

2. Attempts
===========

Each attempt below was run with ``signoff sim signoff/lowpass.toml offset
--corner tt --samples 30`` (int_bal extracted, bias_cgm schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 44 30 22

   * - No.
     - Change
     - Mean + 3 sigma (mean, sigma)
     - Netlist
   * - 0
     - MA1 of bias_cgm, which sets every class-A unit, a single W=1 L=0.18
       device.
     - 188.2 uA (146.5, 13.9)
     - commit 9440523
   * - 1
     - MA1 as 8 in series by 8 in parallel of the same unit, MA2 W=80, RA
       158 um (offset attempt 5, failures 66 and 67).
     - 154.4 uA (147.05, 2.45)
     - schematic bias_cgm
   * - 2
     - MA1 as 24 x 24 units, RA 159.7 um; the constant-gm mirrors MP1,
       MP2, MP7 (x2) and MP3 at W=16 L=4 (four times the area at the same
       W/L), MPT1 W=6.9 L=4; the VBNC replica at half current (MP3 one
       unit, MN3 two W=2 L=1 in series, R3 320 um); RT1 840 um and MN5
       W=1.31 to hold the VBP current over temperature.
     - 152.06 uA (145.77, 2.10) alone; 152.4 uA with the mirrors and
       int_bal of this commit (preview run of the merge)
     - schematic bias_cgm

Attempt 2 also moved the start-up from 26.3 / 24.3 / 13.9 us to 34.5 /
32.9 / 29.0 us at ss_cold / tt / ff_hot (``signoff sim
signoff/lowpass.toml startup --corner ss_cold,tt,ff_hot``, bias_cgm alone
changed), within the 50 us of the startup row. The larger gate area on the
constant-gm loop is the likely cause; it was not isolated.

3. Where the spread comes from
==============================

The supply at tt scales with three bus currents: 117.5 uA with the VBA
class-A unit, 24.6 uA with VBP and 5.4 uA with VBN (scratch operating
points of the offset deck). The class-A unit's own sigma, by device of
bias_cgm before attempt 2, is given below (scratch runs of bias_cgm alone
with mismatch-free probe copies, the seeds of signoff's samples).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Device
     - Sigma of the class-A unit
   * - MA1 (64 units)
     - 1.36%
   * - MP8, the VBA diode (one W=19 L=4 in_stage unit)
     - 1.18%
   * - MP9
     - 0.34%
   * - RA
     - 0.30%
   * - MA2
     - 0.21%

After attempt 2, MA1 gives about 0.45%. MP8 alone is 1.39 uA of the supply
sigma, and the other cells' own mismatch 0.88 uA (bias_cgm's mismatch
switched off). With only those two left the row would need a mean of 145.1
uA or less; at the sigma of attempt 2 it needs 143.7 uA or less, about 2.1
uA below the present mean.

4. Tries not kept
=================

These were scratch runs of bias_cgm alone unless noted.

* MP8 and MP9 as 2 x 2 units: the class-A unit fell to 0.93 to 0.98 of its
  value and moved with temperature. With MA2 and RA re-tuned the best range
  was 0.9857 to 1.0993, too close to the class_a_bias limits.
* MP8 as W=38 L=8: 0.93 to 1.13, since L=8 does not track the L=4 units
  over temperature. A 2 x 2 stack with the lower unit's body on its source
  gave 0.87.
* RA at W=0.69: less spread over process, but ff at -40 C rose to about
  1.106.
* VBPC replica at half current: VBPC moved by 17 to 53 mV over temperature.
* VGG replica at half current: a residual of 3.5 to 6 mV on the core source
  level, which the core's headroom could not spare at the time. It would
  save 0.82 uA and is the first candidate now that the core keeps 67 mV or
  more.

5. What is left
===============

The row stays in ``signoff/pending``. Area on MP8 changes how the reference
tracks the class-A units (section 4), so the next step is the mean: the VGG
replica at half current and the cascode MPC8 of the VBA reference at a lower
VSG (the mirrors' class-A sources now sit about 30 mV higher in VDS than the
reference and run 0.5% high), together about 1.4 uA, not yet enough alone.
