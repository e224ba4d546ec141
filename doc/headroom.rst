.. ----------------------------------------------------------------------------
.. headroom.rst : saturation margins of every stack at full scale
.. ----------------------------------------------------------------------------

==========================
Cayo-Lowpass headroom
==========================

1. Method
=========

Every saturated device of the filter must keep VDS at least VDSAT + 50 mV at
full scale, at every locked corner and at the crossings. The headroom bench
(``bench/headroom.spice``) drives the whole filter with the two tones of the
im3 bench (1 uA peak each at 5 and 5.5 kHz, 2 uA peak together) and reads
VDS - VDSAT of every MOS device over one full beat from 500 us. M2 of each
core works in the linear region by design, and the MOS capacitors MC3 and
MC4 carry no current, so they are not counted. The bench reads device
parameters, so it runs on the schematic netlists (``make headroom``, which
calls ``signoff sim signoff/lowpass.toml headroom --schematic`` at the three
corners and at each crossing). The capacitance-only extraction of int_bal
does not move any DC level.

The integrator input IN is part of these stacks: its lower limit is the
saturation of the mirror sinks that feed it (group "mirrors"), its upper
limit the tail M14 and the pair M7 and M8 of the core it enters (group
"core").

2. Results
==========

Three project rows now hold the rule in every ``signoff run`` at ss_cold, tt
and ff_hot: ``mirror_margin`` and ``input_margin`` (im3 bench, every
saturated device of coef1 to coef4 and of in_stage over the two-tone
record) and ``core_margin`` (core bench, replicas of M1, the followers, the
sense pair M7/M8 and the tail M14 of one int_bal at its full scale). The
table gives them in mV from ``signoff sim signoff/lowpass.toml im3 core
--corner ss_cold,tt,ff_hot`` (core) and ``signoff sim signoff/lowpass.toml
headroom --schematic --corner ss_cold,tt,ff_hot`` (mirrors and in_stage, the
same devices and stimulus as the im3 bench) on the netlists of offset attempt
5, int_bal extracted in the core bench.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Corner
     - Mirrors (mV)
     - in_stage (mV)
     - Core (mV)
     - Least in the core
   * - ss_cold
     - -13.2
     - 59.8
     - 22.0
     - tail M14
   * - tt
     - 21.3
     - 82.4
     - 179.7
     - sense pair
   * - ff_hot
     - 63.7
     - 119.8
     - 44.6
     - sense pair M8

The table below is the earlier sweep of every group over the corners and
crossings, from ``make headroom`` on the netlists before those attempts
(schematic); ``make headroom`` was not rerun on the new sizes. It gives the
least margin of each group in mV. The device named is the one with
the least margin.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Condition
     - Core (mV)
     - Subtractor (mV)
     - Mirrors (mV)
     - in_stage (mV)
     - Least (core / mirrors)
   * - tt
     - 180.9
     - 90.1
     - 20.4
     - 54.2
     - I4 core A M8 / coef4 M5
   * - ss_cold
     - 27.2
     - 58.1
     - -15.1
     - 34.6
     - I4 core A M14 / coef4 M20
   * - ff_hot
     - 45.2
     - 108.7
     - 62.1
     - 87.9
     - I4 core B M8 / coef4 M3
   * - ss_cold at 125 C (high R and C, hot)
     - 55.0
     - 121.7
     - 46.3
     - 73.9
     - I4 core A M8 / coef4 M5
   * - ff_hot at -40 C (low R and C, cold)
     - 292.1
     - 70.8
     - 7.1
     - 42.2
     - I4 core A M8 / coef4 M5
   * - ff_hot at 1.6 V
     - 56.1
     - 105.3
     - 58.5
     - 88.0
     - I4 core B M8 / coef4 M3
   * - ss_cold at 1.98 V
     - 286.4
     - 58.2
     - -10.4
     - 34.7
     - I4 core A M8 / coef4 M5

3. Open
=======

in_stage (sinks W=16 L=8, failure 68) now keeps 50 mV at every corner. The
mirrors do not: coef4's pmos copies M5 and M20 (W=2 L=8) keep -13.2 mV at
ss_cold. Copies of W/L 0.5 with W=16 cascodes (offset attempt 7, failure 64)
kept 60.8 / 94.0 / 65.9 mV, but their larger class-A sources slowed the bias
bus and the start-up missed its row at ff_hot (failure 73), so they were not
kept. Rows ``mirror_margin`` and ``core_margin`` stand in
``signoff/pending``. The core: the tail M14 of the fourth integrator keeps 22 mV at ss_cold
and the sense pair M8 45 mV at ff_hot. The integrator input has a narrow window
between the mirror sinks and the pfet pair, and the source level that suits
ss_cold squeezes the pair at ff_hot. Wider pairs with more W/L (offset
attempt 6, W=20 L=2 x20 with followers x24) kept 80.6 and 62.5 mV, but the
filter oscillated with them and they were not kept. A pair of W=10 L=1
times 20 had given the tail 71 mV at ss_cold but took M8 out of saturation
at ff_hot (-21.5 mV).
