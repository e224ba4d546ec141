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

Three project rows hold the rule in every ``signoff run`` at ss_cold, tt and
ff_hot: ``mirror_margin`` and ``input_margin`` (im3 bench, every saturated
device of coef1 to coef4 and of in_stage over the two-tone record) and
``core_margin`` (core bench, replicas of M1, the followers, the sense pair
M7/M8 and the tail M14 of one int_bal at its full scale). The table gives
them in mV from the whole ``.ci/run`` of commit 5ef672c (int_bal extracted
in the core bench, the other cells schematic). All three rows are met.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16

   * - Corner
     - Mirrors (mV)
     - in_stage (mV)
     - Core (mV)
   * - ss_cold
     - 58.6
     - 59.7
     - 75.2
   * - tt
     - 93.3
     - 82.7
     - 184.5
   * - ff_hot
     - 62.9
     - 118.3
     - 67.2

The mirrors at the crossings were read with the headroom bench on the
mirrors of this design with the int_bal and bias_cgm before them
(``signoff sim signoff/lowpass.toml headroom --schematic`` with ``--at
temp=-40,125`` and ``--at vdd=1.6,1.98``). Their least margin is given
below in mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Condition
     - Mirrors (mV)
   * - ss_cold at 125 C
     - 107.3
   * - ss_cold at 1.98 V
     - 61.4
   * - tt at -40 C / 125 C
     - 65.8 / 82.7
   * - tt at 1.6 V / 1.98 V
     - 91.5 / 93.3
   * - ff_hot at -40 C
     - 71.1
   * - ff_hot at 1.6 V
     - 62.2

The least mirror device is now an nmos device of coef4 (M8, M4 or M3) at
every corner. The sizes that made the difference are the pmos-side units at
W=3.5 L=7 (W/L 0.5) under W=8 L=1 cascodes and the class-A cascodes at W=4
L=2 (failures 64 and 81), and in the core the followers at W=8 L=0.5 x8 and
the sense pairs at W=10 L=1.5 x20 (failures 77 to 79).

The table below is an earlier sweep of every group over the corners and
crossings, from ``make headroom`` on the netlists before offset attempt 5
(schematic). ``make headroom`` was not rerun on the present sizes. It gives the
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

``make headroom`` over every group at the crossings was not rerun on the
present netlists; the rows above and the mirrors' crossings are the present
figures. The core's least margin (75 mV at ss_cold, 67 mV at ff_hot) is
set by the window for IN between the mirror sinks that feed it and the pfet
pair, which the wider-W/L followers and pair opened.
