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
     - see section 3
     - extracted int_bal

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

Each of the three groups alone is near the whole allowance (33 nA of sigma
for 100 nA at 3 sigma). The core share is a pair offset (about 0.8 mV sigma
for W=10 L=2 times 10 pfet pairs with their loads and degeneration) times
gms2, at the integrator inputs with DC gains of 1, 1.85, 1 and 0.77. The
mirrors' share is set by the class-A bias each copy cancels; class-AB copies
do not fit at ss, 1.6 V, -40 C (1.19 V of VSG plus 0.56 V of VGS). The next
step is gate area on the three groups together (pair devices near 800 um2,
in_stage sources and mirror units at four times their area), which the area
budget of 0.3 mm2 allows, and the re-sizing of the layout that follows.
