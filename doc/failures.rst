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

