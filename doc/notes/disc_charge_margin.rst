.. ==========================================================================
.. disc_charge_margin.rst    Short overdrives filtered by the discriminator
.. ==========================================================================

Discriminator misses 8 fC and is slow at 11 fC
==============================================

Failure
-------

The first-cut discriminator gave no hit on 8 fC at any corner in either mode,
where FOUT rises 10 to 18 mV over VTH for about a nanosecond. At 11 fC it took
1149 ps (fast) and 1324 ps (slow) from FOUT crossing VTH to HIT rising at tt,
and up to 1418 ps and 1717 ps at ss_hot (hit bench, schematic), against budgets
of 400 ps and 600 ps.

Cause
-----

The input pair drove an NMOS mirror whose output carried the whole gain of the
stage, and the second stage was a common source with a one-unit load. Both
nodes were slow and rested far from their trip points with 20 mV below the
threshold, so a short overdrive ended before they crossed. The lvt input pair
also loaded FOUT with about 120 fF of gate.

Fix
---

The discriminator is now three stages that never limit hard, all biased from
VBP so their speed does not change with SPEED:

- a regular-Vt input pair (32/0.25 um, 240 uA) on 3.7 kOhm res_high_po loads,
  with a gain near 4,
- a small second pair (8/0.15 um, 100 uA) on 9 kOhm loads,
- a five-transistor output stage (80 uA) whose output Z falls on a hit and
  rests near the stage's own tail, followed by an inverter, the ARM NAND and
  the output inverter.

Regular-Vt devices match about twice as well as lvt devices of the same area
in the kit's mismatch model, so the input pair is 8 um2 instead of 29 um2.

The table gives the hit bench at 11 fC in fast mode (schematic), for the three
design attempts made against the fast-mode delay budget.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Delay at tt
     - Delay at ss corners
   * - 1
     - lvt input pair with resistor loads, diode-loaded second stage and
       current-mirror output stage
     - 605 ps
     - not run
   * - 2
     - regular-Vt pair, faster second stage, output inverter tripping near the
       top of Z
     - 396 ps
     - 481 ps (ss_hot), 519 ps (ss_cold), with a systematic offset of -9 mV
       at ff_hot, so it was not kept
   * - 3
     - every stage current doubled (840 uA), cascodes on the first two stages,
       longer output-stage devices for more gain at Z
     - 359 ps with the doubled current
     - 443 ps (ss_hot) with the doubled current, over the slow-mode power
       budget

Status
------

The design as built gives one correct hit on 6, 8 and 11 fC at every corner
in both modes, and the slow-mode delay is 574 ps or less at every corner. The
fast-mode delay is still above 400 ps at tt (440 ps), ss_hot (521 ps) and
ss_cold (542 ps), and is 343 ps at ff_hot (hit bench, schematic).

The second pair was widened from 4 to 8 um and the output mirror lengthened to
0.3 um after the offset row gave 5.36 mV at ff_hot, which cost about 20 ps.
The row then gave 4.02 mV there (30 samples, schematic). The mean offset at
ff_hot is about 4 mV, because the output inverter trips above the balance of
the third stage there. That mean is what lets the 6 fC pulse, 2.7 mV over VTH,
fire at ff_hot.

The delay is set by the 0.1 mV/ps slope of FOUT through a chain whose
gain-bandwidth is limited by the area of the input pair and by the slow-mode
power, which the discriminator shares because its current does not scale with
SPEED.

The discriminator was later made to follow SPEED, which brought the fast-mode
delay within its budget (doc/notes/disc_speed.rst).
