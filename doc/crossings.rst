.. ==========================================================================
.. crossings.rst    The channel at the crossings of its ranges
.. ==========================================================================

===========================
Crossings of the ranges
===========================

1. Corners
==========

The four sign-off corners hold the process, supply, temperature and passives
together in their usual pairings. Each block's shortest bench was also run once
at the crossings that the specification's ranges allow, with the pairings
broken. The slow and cold crossing (ss, 1.71 V, -20 C) is the sign-off corner
ss_cold itself, which CI runs whole, so it is not repeated here.

The table lists the crossing corners.

=================  =======  ======  =======  =========
Corner             Process  Supply  Temp     Passives
=================  =======  ======  =======  =========
ff_hot_low         ff       1.71 V  85 C     low
ff_cold            ff       1.89 V  -20 C    low
ss_passive_low     ss       1.71 V  -20 C    low
ff_passive_high    ff       1.89 V  85 C     high
=================  =======  ======  =======  =========

The configuration is ``signoff/crossings/crossings.toml``, which includes the
channel's configuration and adds these corners. It lies outside the set that
CI runs. ``make crossings`` runs the hit (11 fC), walk (6 to 40 fC and the
large charges), loop, headroom, power, startup (100 us and 10 us ramps) and
mode benches at the four crossings in both modes, with every block
extracted. The figures below come from one such run on the design of
2026-12-22 (the discriminator with its slow-mode currents lowered and the
wake block with its supply detector), in which the walk bench was run as a
second ``signoff sim`` of the same configuration beside the others.

2. Results
==========

The run described above gave the figures below (worst over the four crossings
and both modes).

=====================================  ============  ===================  ===================================
Row                                    Limit         Worst figure         Where
=====================================  ============  ===================  ===================================
Correct hit on 11 fC                   1             1                    every crossing, both modes
Correct hit on 8 fC                    1             1                    every crossing, both modes
Correct hit on 6 fC (stretch)          1             0                    ss_passive_low, slow
Eleven charges of the walk train       11            10                   ss_passive_low, slow (6 fC)
Large charges with one HIT edge        6             5                    ss_passive_low, slow (400 fC)
Residual walk after the correction     10 ps         2.54 ps              ff_cold, slow; none at ss_passive_low, slow
Corrected resolution over jitter       1.5           1.42                 ss_passive_low, fast
TIA loop phase margin                  45 deg        45.6 deg             ss_passive_low, slow, -20 C
Start-up current ratio                 0.95 to 1.05  0.9998 to 1.0001     every crossing, every pulse correct
HIT rises during a supply ramp         0             1                    ff_passive_high, fast, 10 us ramp
Follower sink VDS less VDSAT           50 mV         78.7 mV              ss_passive_low, slow
Discriminator delay, fast              400 ps        346 ps               ss_passive_low
Discriminator delay, slow              600 ps        489 ps               ss_passive_low
HIT width less FOUT's time over VTH    -1 to 1 ns    0.90 ns              ss_passive_low, fast
No false hit on a SPEED change         0             0                    every crossing, both modes
Hit after a SPEED change               0 missed      0                    every crossing, both modes
=====================================  ============  ===================  ===================================

Supply power is specified at tt alone. At the crossings it is 3.37 to
4.63 mW in fast mode and 1.24 to 1.68 mW in slow mode, the highest at
ff_hot_low, where the reference runs hot with low resistors.

3. Findings
===========

No block stops working at the crossings, and both delay rows hold there
now that the discriminator follows SPEED. Three figures are past their
limits, and two of them are new failures:

- HIT rises once during the 10 us supply ramp at ff_passive_high in fast
  mode, at a supply of 1.117 V, so the supply detector has released ARM
  before the discriminator has its headroom there. The 100 us ramp gives no
  rise at that crossing, and every
  sign-off corner is quiet on both ramps. The detector's trip spreads from
  1.13 to 1.56 V over the sign-off corners, so raising it at ff would take
  the ss_cold trip close to 1.71 V; a trip that tracks the discriminator's
  own headroom is the fix that remains.
- At ss_passive_low in slow mode the 400 fC pulse gives two HIT edges
  0.5 ns apart, as at tt before the TIA's swing clamp was added
  (doc/notes/large_charge.rst). The clamp does not turn on early enough
  with slow transistors and low resistors.
- The 6 fC stretch hit is missed at ss_passive_low in slow mode, as before,
  so the walk correction has no fit there.

The TIA loop keeps 45.6 degrees at ss_passive_low in slow mode at -20 C,
where slow transistors meet a low Rf. The sign-off corners give 50.6 degrees
at worst. No change was made, because the row holds and a larger Cf costs
the slow-mode hit at ff_hot (doc/notes/loop_margin.rst). Both new failures
stand in signoff/pending.
