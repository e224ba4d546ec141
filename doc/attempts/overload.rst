.. ----------------------------------------------------------------------------
.. overload.rst : attempts at the overload recovery row
.. ----------------------------------------------------------------------------

===============================
Overload recovery: attempts
===============================

1. Row
======

The plan asks for recovery within 100 us from a 10 uA peak input at ss_cold
(architecture.md, section 4). The project row ``overload_recovery`` reads it
from ``bench/overload.spice``: two periods of a 5 kHz tone at 10 uA peak
(five times full scale) from 300 to 700 us, against the same burst at 1 uA
scaled by ten as the linear response; recovery is the time from the end of
the burst to the last time the output leaves a band of 100 nA (1% of the
burst) around that linear response.

2. Attempts
===========

.. list-table::
   :header-rows: 1
   :widths: 4 44 30 22

   * - No.
     - Change
     - Result at ss_cold
     - Netlist
   * - 1
     - First form of the bench (recovery against the idle output) replaced
       by the metric above, so that the filter's own ringing after a linear
       burst is not counted.
     - 119.9 us (``signoff run signoff/lowpass.toml``)
     - extracted int_bal
   * - 2
     - Integrators' excess phase cancelled (RZ) and d3, d4 back to the
       Butterworth values, so section B's Q is no longer raised.
     - 117.4 us; 104.8 us at tt and 78.8 us at ff_hot (``signoff sim
       signoff/lowpass.toml overload --corner ss_cold,tt,ff_hot``)
     - extracted int_bal
   * - 3
     - Experiment, not kept: every VBA-gated pfet outside bias_cgm at twice
       its width (class-A currents of in_stage, the mirrors and the common-
       mode reference, so also M1's bias, about doubled), in a scratch copy
       of attempt 6's overload deck at ss_cold.
     - 145.5 us: the error after the burst is larger (2.5 uA at 760 us
       against 0.9 uA)
     - extracted int_bal

3. Analysis
===========

The error record of attempt 2 at ss_cold (``overload_error.txt`` of the run
above) is 4.3 uA at the end of the burst and then rings at about 13 kHz with
its peaks falling by a factor of about 4.3 every 40 us: 1.83 uA at 730 us,
0.36 uA at 780 us, 0.11 uA at 820 us, 26 nA at 860 us. That is a decay time
of 27 us, the decay of section B of the Butterworth response, 2 Q / wc =
28.7 us for Q = 1.307 at the 14.5 kHz cutoff of ss_cold. From 730 us on the
error is therefore the filter's own free response to the state that the
clipped burst left behind: every class-A branch clips at about 1.5 times
full scale during a five-fold burst, so the states at the end of the burst
differ from the linear ones by microamps.

An error of A at the end of the burst falls into the 100 nA band after
about 2 Q / wc times ln(A / 100 nA). With A between 2 and 4 uA that is 3 to
3.7 decay times, 86 to 106 us at a 14.5 kHz cutoff and more at the 14 kHz
end of the window, before the phase of the last crossing is counted. The
metric cannot reach 100 us at ss_cold unless the states do not clip at five
times full scale, which needs class-A branches sized for the overload rather
than for full scale (about three times the class-A supply current, against
the 150 uA limit); attempt 3 shows that doubling them does not move the
figure the right way (the error left after the burst grew; why was not
analysed further). The row stays listed in ``signoff/pending`` with its best
figure. What the plan's finding R6 asks (the sense pair leaving its range
and Gm collapsing) is not separated from the free response by this metric;
a probe after the burst, compared with the same probe alone, would measure
the return to linear operation, and is not built.

Later change
============

The start-up mend (doc/attempts/startup.rst, attempt 4: a pull-up MK on
each core's C1 gated by D3, a common-mode loop of three times the gain and
a slower class-A kick) brought the figure to 92.8 us at ss_cold, where the
row is judged (``signoff sim signoff/lowpass.toml overload --corner
ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc``, extracted int_bal; 78.1 us
at ff_hot, 74.3 at ss_cold_low_rc and 138.9 at ff_hot_high_rc, where the
earlier circuit gave 138.8). The row is met and left ``signoff/pending``.
Which of the three changes moved it was not separated. The bound of the
analysis above assumed that the error left after the burst decays with
section B's time constant alone from 2 to 4 uA; a smaller error at the end
of the burst, as a core that clips recovers its C1 through MK, would give
that, but the error at the end of the burst was not read on the new
circuit.

