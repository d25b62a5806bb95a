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

CI over its aim again with the walk train and the test pulse
============================================================

Failure
-------

With the walk train, the test-pulse bench, the inject block on IN and the
TIA's swing clamp, a whole ``signoff run signoff/channel.toml`` took 25.6 min
of rows (215 CPU-minutes by the times of its run folders). The offset search
had grown to 47 CPU-minutes, the new walk bench took 20 and the 30 mismatch
samples of the calibration rows 10. With the first four changes below, ``.ci/run`` on a
clean clone with 8 cores and an empty HOME passed in 30 min 23 s, 22.4 min of
it the channel's rows and 3.8 min its planted faults.

Cause
-----

- Each ngspice run spends about 5 s reading the extracted cells (about 500
  kit device instances) before its first operating point, so the 240 runs of
  the offset search cost 20 CPU-minutes in reading alone.
- With the inject block and the clamp added, most offset samples need gmin
  stepping at every operating point of the search, after a plain Newton
  attempt that fails.
- ``make test`` ran the unit tests and the seven configurations one after
  another, so the blocks' DRC, LVS and extraction, which use one core each,
  came after the channel's rows on an otherwise idle machine.

Fix
---

- The offset search skips the plain Newton attempt (``.options noopiter``).
  On the same samples it gives the same trip points, and a sample takes
  about 9 s in place of 12 s.
- The calibration rows, 30 mismatch samples of one corner and mode, moved to
  a configuration of their own (``signoff/calibration/``, ``make
  calibration``) outside CI, with their figures recorded in the datasheet.
- The walk train's grids cover 4.3 ns from each pulse (HIT falls at most
  3.73 ns after the pulse at 40 fC, at ss_cold in slow mode) and 2 ns round
  each large charge, the wake train's 1.7 ns from each pulse (the settled
  arrival is 1.41 ns at most), the test-pulse bench waits two return time
  constants rather than four before its in-flight edges, and the hit bench
  takes steps of up to 5 ns over its quiet microsecond. The figures at tt
  did not move.
- ``make test`` runs the unit tests and the blocks' configurations beside
  the channel's and prints their logs after it. Any one that fails still
  fails the target.

Check
-----

``.ci/run`` on a clean clone with 8 cores and an empty HOME then passed in
29 min 22 s. The channel's rows took 23.9 min with the unit tests and the
blocks' configurations running beside them, and its planted faults 4.8 min.
The unit tests and all six blocks' configurations had ended before the
channel's rows did. Every row figure was the same as in the whole run before
the changes to the grids and steps. About half a minute of the 30-minute aim
is left, so the next bench must come with a cut of its own.

CI with the supply detector and the channel drawn whole
=======================================================

Failure
-------

With the wake block's supply detector, a second supply ramp of 10 us in the
startup bench, and the channel drawn whole with its own configuration,
``make test`` took about 31 minutes on 8 cores: the channel's rows 25.3 min
with the unit tests and the seven other configurations beside them, and its
planted faults 5.3 min. The startup bench had doubled, to 24 run-minutes,
and the planted start-up fault reruns it at every corner and mode.

Cause
-----

- The 10 us ramp repeated the 100 us ramp's three EN dips, each with an
  11 fC pulse under an 18 ps breakpoint grid. The grids, not the ramp's
  10 ns steps, are the larger part of the bench.
- The ARM bench found ARM's first rise on 100 ps steps over 400 ns, where
  ARM rises by 182 ns at the slowest corner.
- The wake bench still simulated a woken train of 20 slots under grids for
  a wake time of 4 to 7 slots, then a quiet run.

Fix
---

- The wake bench finds the first slot whose lone pulse is answered
  correctly by runs that hold one pulse each, starting from a guess of
  150 ns and stepping away from it by 1, 2, 4 and so on slots before it
  halves the span left, then runs one train of ten slots from that slot.
  It took 2 to 5 runs of one pulse a corner and mode, and gave the same
  wake times (100 to 175 ns) as the 20-slot train.
- The offset search spans 60 mV, six times the limit's sigma, in
  8 halvings to a bracket of 234 uV. Its rounding, 0.07 mV rms, adds under
  0.001 mV to a sigma of 3.5 mV in quadrature. A sample outside the window
  leaves the search unclosed, and its run fails.
- The 10 us ramp stops after its first pulse; the EN dips are the slow
  ramp's.
- The ARM bench's first transient stops at 260 ns.
- The powerdown bench keeps its 10 ns grids after every EN fall, and the
  model bench its 10 ps steps over every edge, because the rows of both
  are judged there.

The table gives the run-minutes of the largest benches in the run of
``make test`` before the last three cuts (the sum of the wall times of each
bench's run folders, with the other configurations running beside them).

=========  =====  ===========
Bench      Runs   Run-minutes
=========  =====  ===========
offset     240    35.7
startup    8      24.2
powerdown  8      21.6
walk       8      21.2
arm        8      15.9
model      8      12.9
hit        8      12.6
wake       8      12.2
mode       8      12.1
testpulse  8      9.1
others     88     15.0
=========  =====  ===========

Check
-----

``.ci/run`` on a clean clone with 8 cores and an empty HOME, at commit
b56006b with all four cuts, then passed in 27 min 9 s. The channel's rows
took 22.7 min with the unit tests and the seven other configurations
running beside them, and its planted faults 3.7 min. The channel ended in
SIGNOFF OPEN on the pending row offset_mean alone, and every other
configuration, channel_drawn among them, in SIGNOFF PASS.

A second clean-clone run at 82e92a4, whose change from b56006b is documents
and unit tests alone, passed in 30 min 36 s, with the channel's rows taking
25.3 min and its faults 4.3 min. Nothing else ran on the machine. The same
benches therefore vary by about 10 % between runs here, and CI sits at its
30-minute aim rather than under it, so the next bench needs a cut of its own.
