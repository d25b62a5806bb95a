.. ==========================================================================
.. arm_race.rst    Short ARM pulse from a SPEED edge at the end of SETTLE
.. ==========================================================================

Short ARM pulse on a late SPEED edge
====================================

Failure
-------

In a block simulation of wake at tt, a SPEED edge that arrives within about
0.5 ns of the end of SETTLE gives an ARM pulse of less than 1 ns before ARM
falls for the new SETTLE.

Cause
-----

EN, SPEED and the end of SETTLE are asynchronous. ARM is the NOR of the
inverted EN, the SPEED edge pulse and SETTLE, and the edge pulse reaches the
NOR a little after SETTLE has fallen.

Status
------

Not fixed. During such a pulse HIT can rise only if FOUT is above VTH at that
moment, which needs a sensor pulse inside the same nanosecond. The mode bench
changes SPEED well away from the end of SETTLE, so the channel benches do not
exercise this case.
