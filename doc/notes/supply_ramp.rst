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

Three changes inside the discriminator were tried first
(doc/attempts/startup_quiet_1.rst to startup_quiet_3.rst). A pull-down mirror
1.5 times its diode removed the rises but cost 60 to 76 ps of delay, and the
smaller changes left one or two rises at tt.

The wake block now holds ARM low until the supply passes a detector's trip
of 1.13 to 1.56 V over the corners (doc/notes/supply_detector.rst). The
startup bench ramps the supply over 100 us and over 10 us, and counts HIT's
rises before the first pulse on both. With the detector drawn and every
block extracted, HIT gave no early rise at any corner in either mode on
either ramp, and every pulse after the ramps and dips was hit correctly
(``signoff sim signoff/channel.toml startup``, four corners, both modes).
Row startup_quiet is met, so its line in signoff/pending no longer applies.
