.. ==========================================================================
.. time_step.rst    Transient step over the pulse windows
.. ==========================================================================

Time step over the pulse windows
================================

Failure
-------

The transient benches ran ``tran 1n`` with no maximum step. Before the HIT
edge ngspice took steps of 330 ps, and after it steps near 1 ns with
trapezoidal ringing, so the arrival was resolved to a few hundred picoseconds
and the plotted HIT was a trapezoid.

Cause
-----

ngspice sets one maximum step for the whole run. A run-wide maximum of 10 ps
over the hit bench's quiet microsecond took 3 min 22 s for one run, against
4 s with 1 ns steps.

Fix
---

Every transient bench carries a source tied to nothing else, whose breakpoints
fall 18 ps apart over each pulse window. After each breakpoint ngspice
restarts at about a tenth of the gap and doubles its step, so no step there is
longer than about 9.5 ps. The grid was first drawn
with a 10 ps gap, which held the step to 5.3 ps at 4.4 time points every 10 ps
and made the grid the larger part of every transient's cost (section Grid gap
below). The hit bench covers 9 ns from 0.5 ns
before the pulse, the linearity, mode and startup benches 3 ns from each pulse,
and the arm bench 6 ns around its SPEED edge. The wake bench writes its grid
into each run as a periodic PWL over the first 2 ns of every slot, and its
settled run holds six slots, whose median arrival stands for every slot. A hit
run now takes about 12 s.

Check
-----

The hit bench was run at tt on 11 fC with both modes (``signoff sim
signoff/channel.toml hit --corner tt --at charge=11 --out build/stepcheck``,
three-stage discriminator, TIA and follower extracted, the other blocks from
their schematics). Each run folder was then run again by hand with the grid at
5 ps (``PULSE(0 1 {t_pulse-0.5n} 5p 5p 5p 15p 600)``), which halves the
largest step to 2.6 ps.

The table gives the figures of both runs.

=========  ===============  ===============  =================
Mode       Arrival, 10 ps   Arrival, 5 ps    Difference
=========  ===============  ===============  =================
slow       1.18272 ns       1.18273 ns       0.01 ps
fast       0.91391 ns       0.91392 ns       0.005 ps
=========  ===============  ===============  =================

The discriminator delay moved by 0.02 ps and the FOUT peak by 2 uV, so the
10 ps grid is converged for the arrival. The same check on the first-cut
discriminator moved the arrival by 0.04 ps.

Grid gap
--------

The breakpoints were moved from 10 ps to 18 ps apart when CI had to come under
30 minutes. The wake bench's settled run at tt in fast mode (every block
extracted) was run by hand with both grids and with none.

The table gives the figures of those runs.

==========  ===========  ======================  ==========================
Grid gap    Time points  Longest step in a slot  Arrival of the last pulse
==========  ===========  ======================  ==========================
10 ps       7430         5.3 ps                  786.26 ps
18 ps       4325         9.5 ps                  786.33 ps
20 ps       3968         14.5 ps                 786.29 ps
none        570          92 ps                   780.71 ps
==========  ===========  ======================  ==========================

The 20 ps gap lets the first step of each window reach 14.5 ps, so 18 ps was
kept. Every grid of the channel benches now has an 18 ps gap over the same
windows as before. At tt the hit, walk, linearity, powerdown, mode and startup
benches then moved their figures by 0.05 ps of delay (312.017 to 312.069 ps in
fast mode), 0.002 percentage points of linearity and 0.06 ps of the
power-down HIT width, and
the wake bench's arrival by 0.07 ps (``signoff sim signoff/channel.toml ...
--corner tt`` before and after).
In the whole channel run that followed, the PULSE grids of the hit bench
(tt and ss_cold) and of the powerdown bench (ff_hot, fast mode, the 10 ns
after EN falls at rest) held the step to 9.44 ps and 9.52 ps at most.
