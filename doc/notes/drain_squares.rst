.. ==========================================================================
.. drain_squares.rst    Multi-finger devices with per-finger nrd and nrs
.. ==========================================================================

Multi-finger devices weaker than sized
======================================

Failure
-------

The TIA and follower devices first carried nrd and nrs computed per finger
(0.29 um over the finger width). A pfet of W=100 nf=20 then carried about 30%
less current in ngspice than the same device with the kit's own values.

Cause
-----

The kit's models take nrd and nrs as squares of the whole device, 0.29 um over
the total width, as the kit's xschem symbols write them. Per-finger values add
nf times the series resistance.

Fix
---

Every MOS now has nrd and nrs of 0.29 um over its total width.
