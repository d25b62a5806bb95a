.. ==========================================================================
.. supply_ramp.rst    HIT during a slow supply ramp with EN high
.. ==========================================================================

HIT rises during a slow supply ramp
===================================

Failure
-------

The startup bench ramps the supply over 100 us with EN following it. HIT
rose once or twice before the first sensor pulse at every corner in both
modes, at a supply of 0.8 to 1.17 V. The drawn core as it stood before the
discriminator followed SPEED gave the same (one early rise at tt in fast
mode, ``signoff sim signoff/channel.toml startup --corner tt``). No row
looked at HIT before the first pulse, and the 10 ns steps of the ramp see
only pulses longer than a step.

Cause
-----

SETTLE ends about 130 ns after EN passes its inverter's threshold, near
0.6 V, so ARM is high long before the supply reaches its range. Below about
1.1 V the discriminator's first two stages have no headroom: their tails are
in triode and the first stage's gain is near 0.4, so Z rests near 0.5 V with
FOUT 100 mV under VTH, over the ARM NAND's trip at that supply.

Status
------

Row startup_quiet (no HIT rise before the first pulse of the startup bench)
stands in signoff/pending. Three changes inside the discriminator were tried
(doc/attempts/startup_quiet_1.rst to startup_quiet_3.rst). A pull-down mirror
1.5 times its diode removes the rises but costs 60 to 76 ps of delay; the
smaller changes leave one or two rises at tt. The fix that remains is a
detector in the wake block that holds ARM low until the supply gives the
discriminator's stages their headroom, about 1.3 V.
