.. ----------------------------------------------------------------------------
.. cutoff.rst : attempts at the cutoff rows over corners
.. ----------------------------------------------------------------------------

=============================
Cutoff over corners: attempts
=============================

1. Rows
=======

The specification's cutoff is 14 to 26 kHz at every corner, untrimmed (row
``cutoff``); the project row ``cutoff_crossings`` holds the same window with
temperature swept to -40 and 125 C and supply to 1.6 and 1.98 V at every
corner's process and passives. The kit's spread of 1/(R C) alone is x0.787
to x1.329, so the typical cutoff is centred at 18.7 kHz and the rest of the
design must add less than about 4.8% at each end.

2. Attempts
===========

The attempts are listed below. Figures are from ``signoff sim
signoff/lowpass.toml ac --corner X`` (and ``core`` for w0) unless noted.

.. list-table::
   :header-rows: 1
   :widths: 4 44 30 22

   * - No.
     - Change
     - Result (ss_cold / tt / ff_hot, kHz)
     - Netlist
   * - 1
     - First circuit: M2's gate at VDD, M1's at VGG; VBN/R2 bleed as the
       temperature correction.
     - 13.79 / 19.28 / 25.13; at tt 13.35 kHz at -40 C
     - schematic
   * - 2
     - Equal gates on VGG, M2 as two M1 units; bleed removed.
     - 13.49 / 18.28 / 25.02; core w0 -6.7 / +5.4% from 27 C to -40 /
       125 C at tt
     - schematic
   * - 3
     - CTAT share in the pmos reference of bias_cgm (MNT1 to MNT3, RT1), so
       the tail current rises only about 14% over temperature; tail M14
       W=8.73 to centre the typical cutoff.
     - 14.75 / 18.70 / 24.76, crossings 14.65 to 24.78; core w0 within
       +-1.6% over temperature at every corner. This was run with VBA still
       a copy of VBP and M1's class-A current at 2.4 uA.
     - schematic
   * - 4
     - Attempt 3 merged with the flat class-A reference (VBA) and M1's
       class-A current lowered to 1.9 uA for the supply row.
     - 12.89 / 18.51 / 26.66; the pair's tail M14 of I4 left saturation
       at ss_cold (headroom bench, -31 mV)
     - extracted int_bal
   * - 5
     - VGG replica fed from VBP again, so the core's source level follows
       the constant-gm current and is lowest at ss_cold.
     - 13.89 / 18.37 / 26.24; headroom of the core 51 / 180 / 37 mV
     - extracted int_bal

3. Analysis
===========

After attempt 5 the spread between ss_cold and ff_hot is 1.89, against
26/14 = 1.857 for the window, so no typical value meets both ends. The
measured spread exceeds that of 1/(R C) by about 4% at each end. In attempt
3 M1's class-A current followed the constant-gm current, and the spread was
1.68; with the class-A current from the flat reference it moves the other
way over the corners (2.13 / 1.88 / 1.73 uA), which points at a dependence
of w0 on M1's bias (the two source levels S1 and S2 do not stay equal when
IA moves, so gms1/gms2 departs from the device ratio). A later step must
make w0 independent of IA (M2's source current from the same class-A
reference as M1's) or re-tune the correction for the flat class-A bias.
