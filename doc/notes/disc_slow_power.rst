.. ==========================================================================
.. disc_slow_power.rst    Discriminator current lowered in slow mode
.. ==========================================================================

Slow-mode power close to its limit
==================================

Failure
-------

Slow-mode power was 1.473 mW at tt against the 1.5 mW limit (power bench,
every block extracted), and 1.478 mW once the wake block's supply detector
was added. The discriminator drew 480 uA of it in slow mode, more than twice
the TIA's 200 uA, so any new block could tip the row.

Cause
-----

The first two stages ran half their fast-mode current in slow mode (240 and
100 uA), which the slow-mode delay budget does not need.

Fix
---

Six of the input stage's 24 base tail units and two of the second stage's
ten moved to the fast-mode side, so slow mode runs 180 and 80 uA and fast
mode keeps 480 and 200 uA. The load halves are unchanged, so in slow mode the
first stage's outputs rest near 0.33 V instead of 0.45 V and its gain drops
a little. The third stage is unchanged.

Check
-----

The figures below are slow mode with every block extracted. Before is the
last clean-clone CI run, whose power was 1.473 mW, and the power with the
supply detector added. After is ``signoff sim signoff/channel.toml hit power
walk jitter offset --at speed=0`` at the four corners.

==========================  ===========  ===========
Figure                      Before       After
==========================  ===========  ===========
Power at tt                 1.478 mW     1.338 mW
Delay at 11 fC, ss_cold     563 ps       579 ps
Delay at 11 fC, ss_hot      559 ps       564 ps
Offset sigma, worst         3.65 mV      3.55 mV
Residual walk, worst        5.48 ps      6.20 ps
Jitter at 11 fC, worst      6.57 ps      6.77 ps
==========================  ===========  ===========

Every pulse of the walk train (6 to 40 fC) and every large charge is still
hit once at every corner. A trip centred on the third stage's balance was
tried at the same time and not kept (doc/attempts/offset_mean_1.rst).
