.. ==========================================================================
.. sensor_breakpoints.rst    Sensor pulse train losing its breakpoints
.. ==========================================================================

Wake train missing pulses after 600 ns
======================================

Failure
-------

The settled run of the wake bench answered no pulse after about 600 ns, so the
bench gave no wake time.

Cause
-----

The sensor train was a PULSE source with a flat top of 1 fs. After about 23
periods ngspice stopped placing its breakpoints, which lie 1 fs apart, and
with a 1 ns maximum step the 1.5 ns triangle was no longer resolved.

Fix
---

The flat top is 1 ps (0.015 fC of extra charge), and every period keeps its
breakpoints.
