.. ----------------------------------------------------------------------------
.. restart.rst : attempts at the restart row
.. ----------------------------------------------------------------------------

=============================
Restart: attempts
=============================

1. Row
======

The project row ``restart`` reads ``bench/restart.spice``: lpf4 in its
application (front end of 1 Mohm with 2 pF, ADC load, supply through 1 ohm,
int_bal extracted) starts from 0 V, runs 250 us, and its supply falls to 0 V
in 10 us, stays there for 40 us and ramps back in 10 us, at 1.6 V and -40 C
at every corner. The figure is the last time, counted from the end of the ramp
back, that the constant-gm current (drop on ns) or the class-A current (drop
on sa) is more than 1% off the operating point of a bias_cgm on a steady
supply of its own, as in the startup bench. Row ``restart_supply`` holds the
supply current 230 to 250 us after the return within 1% of its value before
the fall.

2. Attempts
===========

.. list-table::
   :header-rows: 1
   :widths: 4 44 30 22

   * - No.
     - Change
     - Result
     - Netlist
   * - 1
     - bias_cgm's start-up senses a copy of the multiplier's nmos branch
       (MS3 on NG under MS2 on VBNC), is pulled up by 40 pfets in series with
       their gates on VSS, and gets a 0.2 pF kick capacitor from VDD
       (doc/failures.rst, 86).
     - 36.4 to 41.1 us at tt, ss_cold and ff_hot, 20.8 us at ss_cold_low_rc, 56.4
       us at ff_hot_high_rc (``signoff sim signoff/lowpass.toml restart
       --corner tt,ss_cold,ff_hot`` and the same at the two crossed
       corners). At ff_hot_high_rc both currents are within 1% about 20 us
       after the return; ns leaves the band again by 1.1% at 56 us, as VGG
       dips while the cores settle (scratch deck of the same run folder
       with the bus nodes saved).
     - extracted int_bal

Later change
============

With the start-up mend (doc/attempts/startup.rst, attempt 4), whose class-A
kick MS9 is long (L = 5 um), the row gives 34.3 to 38.9 us at all five
corners, 38.9 us at ff_hot_high_rc (``signoff sim signoff/lowpass.toml
restart --corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc``), and
left ``signoff/pending``. Which part of the mend moved it was not separated.
The bench now holds the filter 150 us at its point before the interruption
and after the return (250 us before), since the start-up settles within
72 us at every point run.

