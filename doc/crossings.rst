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

The figures below come from ``make crossings`` on the netlists of the
commit that last changed this file, before bias_cgm's present start-up; it
was not rerun since. The start-up settling row alone comes from ``signoff sim
signoff/lowpass.toml startup --corner CORNER --at AT`` at each of the four
points, on the present circuit (start-up pull-up on each core's C1,
common-mode loop of three times the gain, slower class-A kick), with the
startup bench that times every bias current. The filter (ac), the bias and input stage (startup), the balanced
integrator (cmstep, core) and the mirrors (coef) each have one row group.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ss, 125 C
     - ff, -40 C
     - ff, 1.6 V
     - ss, 1.98 V
   * - cutoff (kHz), 14 to 26
     - 14.45
     - 24.99
     - 24.71
     - 15.08
   * - gain at 1 kHz (dB)
     - -0.08
     - 0.16
     - -0.04
     - 0.17
   * - start-up settling (us), 50 or less
     - 64.7
     - 42.6
     - 64.8
     - 48.8
   * - class-A unit over 1 uA, 0.95 to 1.1
     - 1.046
     - 1.063
     - 1.008
     - 1.071
   * - step at IOUT after start-up (nA), 178 or more
     - 198
     - 204
     - 199
     - 204
   * - common-mode shift of each core (nA), 500 or less
     - 129
     - 127
     - 129
     - 127
   * - common-mode settling (us), 100 or less
     - 54.1
     - 30.7
     - 33.0
     - 49.8
   * - core w0 (krad/s)
     - 89.2
     - 148.6
     - 144.1
     - 94.0
   * - core margin of M1 and followers (mV), 50 or more
     - 282
     - 384
     - 307
     - 329
   * - IF2 of M2 (uA), 3 or more
     - 3.75
     - 4.00
     - 3.35
     - 4.31
   * - IM3 of one int_bal (dBc), budget -62
     - -55.1
     - -52.4
     - -48.1
     - -58.6
   * - worst mirror compliance at IN (V)
     - 0.274
     - 0.186
     - 0.256
     - 0.197

In that run every row of the specification and of the project that these
benches fed held at the four crossings. Row startup, timed now on every bias
current, misses at all four (above). The supply current is the other
exception: its row is set at
1.8 V and 27 C (typical only), and ``signoff sim`` reads it here at 149 to
158 uA (over 150 at -40 C on 1.98 V, ss and ff). The IM3 of one
int_bal misses its -62 dBc budget, as it does at the locked corners, while
the filter's IM3 stays well inside the specification. The cutoff row also
runs in CI at every combination of -40 and 125 C with 1.6 and 1.98 V at each
corner (row ``cutoff_crossings``), where it holds from 14.45 to 25.19 kHz.
The headroom of every stack at the crossings is in ``doc/headroom.rst``.
