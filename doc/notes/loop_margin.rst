.. ==========================================================================
.. loop_margin.rst    TIA phase margin in slow mode
.. ==========================================================================

TIA phase margin below 45 degrees in slow mode
==============================================

Failure
-------

With Cf of 20 fF (MIM 3 x 3 um) the loop bench gave 44.8 degrees in slow mode
at ss and -20 C (schematic), below the 45 degree row. Fast mode had more than
70 degrees everywhere.

Cause
-----

In slow mode the output pole of the TIA moves down with the lower current and
higher output resistance, towards the input pole set by Rf and the pad
capacitance. Cf was sized from the plan's estimate rather than at the slow,
cold corner.

Fix
---

Cf is 3.6 x 3.6 um (about 28 fF). The slow-mode margin is then 50 degrees or
more at every corner and both temperatures. A 42 fF Cf gave 58 degrees but cut
the FOUT peak to 40 mV at ff_hot, where the slow-mode hit was then missed, so
the smaller value was kept.
