.. ==========================================================================
.. ci_time.rst    CI over its 30-minute aim with every block drawn
.. ==========================================================================

CI over its aim with every block drawn
======================================

Failure
-------

With all five blocks drawn and extracted, ``.ci/run`` took 58 min 11 s on a
clean clone with 8 cores, and 44 min 3 s in the run of the design review of
the drawn blocks, 34 min of it the channel's configuration. In that review the
wake bench took 83 of the channel's 270 run-minutes (eight runs of about
10 minutes), the offset bench 42, and the powerdown and model benches 24 each.

Cause
-----

- The wake bench simulated a woken train of 60 slots over 1.5 us for a wake
  time of 100 to 175 ns, and a settled train of 12 slots. Every slot carries
  a 2 ns breakpoint grid, so each slot cost about 5 s at tt.
- After each breakpoint ngspice restarts at about a tenth of the gap and
  doubles its step, so a grid 10 ps apart costs 4.4 time points every 10 ps
  and holds the step to 5.3 ps, half of the 10 ps that the grid is for. The
  grids were the larger part of every transient bench
  (doc/notes/time_step.rst).
- The Rf fault reran the whole model bench at every corner and mode, although
  its row needs only the fit of the TIA and follower from the AC run.
- The model bench swept VTH over 160 DC points and ran its discriminator
  train on 10 ps steps over the whole 77 ns.
- With the wake and bias blocks extracted, the operating points of the offset
  search fall back on dynamic gmin stepping in about half of the samples
  (132 of 240 in one whole run), which makes a sample about three times
  slower. A nodeset on EN, on the driver supply or on the HIT load's output
  changed which samples fall back but did not remove it, and no ngspice
  option tried (itl1, gmin, abstol, vntol, reltol, pivrel, rshunt, KLU) cured
  it at every corner, so the bench was left as it is apart from its length.

Fix
---

- The woken train is 20 slots. Only when it does not end in ten correct
  slots is the whole 1.5 us train run, so a wake time up to the 1 us limit is
  still measured. The settled train is six slots.
- Every grid of the channel benches puts its breakpoints 18 ps apart over the
  same windows, which holds the step to about 9.5 ps.
- The fit of the TIA and follower is a bench of its own (``front``, the model
  bench's first step alone), which the tia_transimpedance row and the Rf
  fault read. The model bench still prints the same fit.
- The model bench finds the discriminator's offset by a trip-point search of
  ten operating points, to 0.125 mV, and runs its train with a 100 ps
  maximum step, the PWL points of its TOUT source holding 10 ps over each
  edge and peak.
- The offset search halves its 100 mV window 11 times instead of 12, to a
  bracket of 49 uV. At tt its sigma moved from 3.0138 to 3.0108 mV in slow
  mode and from 3.1730 to 3.1733 mV in fast mode on the same 30 seeds.

Check
-----

``.ci/run`` on a clean clone with 8 cores and an empty HOME then took 26 min
41 s (176 CPU-minutes) and passed, the channel's configuration 23.7 min of it.
Two more clean-clone runs of the same benches took 28 min 26 s and 27 min
54 s, the channel 25.4 and 24.5 min of them.
The whole ``signoff run signoff/channel.toml`` on its own, with every block
extracted, took 22 min 0 s on 8 cores (18.7 min of rows, 3.3 min of planted
faults, 155 CPU-minutes) and ended in SIGNOFF OPEN on startup_quiet alone,
with both faults caught. The table gives the CPU time of each bench in that run, from
the times of its run folders.

=========  =====  ===========  ==============
Bench      Runs   CPU minutes  Longest run
=========  =====  ===========  ==============
offset     240    35.0         0.4 min
powerdown  8      18.8         2.4 min
wake       8      16.0         2.2 min
startup    8      14.8         2.1 min
arm        8      13.3         1.8 min
hit        24     10.7         0.5 min
model      8      9.8          1.5 min
mode       8      9.4          1.3 min
walk       8      5.8          0.8 min
linearity  8      5.6          0.8 min
others     58     7.7          0.5 min
=========  =====  ===========  ==============

The rows of that run give the figures of the whole run before the change
(jitter 5.85 and 6.24 ps, wake-up 175 ns, offset sigma 3.42 mV, phase margin
49.3 degrees, discriminator delays 383 and 557 ps), within the shifts that
doc/notes/time_step.rst gives.
