.. ----------------------------------------------------------------------------
.. crossings.rst : shortest bench of each block at the crossings
.. ----------------------------------------------------------------------------

==========================
Cayo-Lowpass crossings
==========================

1. Conditions
=============

The locked corners pair high R and C with cold and low R and C with hot, so
the extremes of 1/(R C) and the fast, hot, low-supply case lie between them.
Each block's shortest bench was run once outside CI at four crossings, each
a locked corner's process and passives at another temperature or supply:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Crossing
     - Run
   * - high R and C at 125 C (ss)
     - ``signoff sim signoff/lowpass.toml ac startup cmstep core coef --corner ss_cold --at temp=125``
   * - low R and C at -40 C (ff)
     - ``signoff sim signoff/lowpass.toml ac startup cmstep core coef --corner ff_hot --at temp=-40``
   * - ff at 125 C on 1.6 V
     - ``signoff sim signoff/lowpass.toml ac startup cmstep core coef --corner ff_hot --at vdd=1.6``
   * - ss at -40 C on 1.98 V
     - ``signoff sim signoff/lowpass.toml ac startup cmstep core coef --corner ss_cold --at vdd=1.98``

``make crossings`` runs all four (about 12 minutes on 8 cores). int_bal is the
extracted netlist of its layout; the other cells are schematics.

2. Results
==========

The figures below come from ``make crossings`` on the netlists of this
commit. The filter (ac), the bias and input stage (startup), the balanced
integrator (cmstep, core) and the mirrors (coef) each have one row group. The
cmstep rows were run again on their own (same commands, cmstep alone) after
the bench's M1 replica was brought to M1's present size.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ss, 125 C
     - ff, -40 C
     - ff, 1.6 V
     - ss, 1.98 V
   * - cutoff (kHz), 14 to 26
     - 15.14
     - 24.01
     - 25.89
     - 14.46
   * - gain at 1 kHz (dB)
     - 0.27
     - 0.51
     - 0.31
     - 0.51
   * - start-up settling (us), 50 or less
     - 36.1
     - 4.5
     - 34.9
     - 8.1
   * - class-A unit over 1 uA, 0.95 to 1.1
     - 1.046
     - 1.063
     - 1.008
     - 1.071
   * - step at IOUT after start-up (nA), 178 or more
     - 206
     - 212
     - 207
     - 212
   * - common-mode shift of each core (nA), 500 or less
     - 129
     - 126
     - 129
     - 127
   * - common-mode settling (us), 100 or less
     - 50.6
     - 30.8
     - 30.9
     - 49.9
   * - core w0 (krad/s)
     - 93.6
     - 144.5
     - 150.5
     - 91.3
   * - core margin of M1 and followers (mV), 50 or more
     - 301
     - 354
     - 296
     - 302
   * - IF2 of M2 (uA), 3 or more
     - 3.75
     - 3.99
     - 3.35
     - 4.30
   * - IM3 of one int_bal (dBc), budget -62
     - -55.1
     - -53.9
     - -48.7
     - -59.6
   * - worst mirror compliance at IN (V)
     - 0.279
     - 0.189
     - 0.261
     - 0.201

Every row of the specification and of the project that these benches feed
holds at the four crossings. The IM3 of one int_bal misses its -62 dBc
budget, as it does at the locked corners, while the filter's IM3 stays well
inside the specification. The cutoff row also runs in CI at every combination
of -40 and 125 C with 1.6 and 1.98 V at each corner (row
``cutoff_crossings``); there it misses only where the locked corners
themselves miss (``signoff/pending``). The headroom of every stack at the
crossings is in ``doc/headroom.rst``.
