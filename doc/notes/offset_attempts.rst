.. ==========================================================================
.. offset_attempts.rst    Discriminator offset above its limit
.. ==========================================================================

Discriminator offset sigma above 5 mV
=====================================

Failure
-------

The offset row (30 mismatch samples a corner and mode, schematic) gave a
sigma of 5.58 to 6.39 mV, worst at ff_hot in slow mode, against the 5 mV limit
of the specification. After the VBP_TIA filter was added to the bias block, the
same row gave 4.70 to 5.07 mV. The two filter resistors draw mismatch of their
own, which moves every later draw of the samples, so the two runs are two draws
of the same circuit. With 30 samples a sigma is known to about 13%, and both
runs put the offset at or above the limit.

Cause
-----

A 10 mV shift at the gate of each device of the discriminator was applied in a
DC sweep at tt, one device at a time, to find its weight at the input. The pair
devices count 1.0 each, the mirror load devices M3 and M4 count 1.9 and 2.1,
and every later device 0.24 or less. The mirror load (20/0.5 um) has twice the
gm of the input pair (24/0.8 um lvt, in strong inversion), the reverse of what
the plan asked for.

Attempts
--------

The attempts below were simulated on the whole channel at tt and then at every
corner with the hit bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma at tt
     - Hit bench
   * - 1
     - Mirror load 8/2 um with the second stage 1.6/2 um and two VBP units,
       then mirror load 40/1 um with the second stage 4/1 um
     - not reached
     - no hit at any corner in either mode
   * - 2
     - Input pair 48/0.5 um lvt (gm about 2.5 times higher)
     - 4.88 mV (slow), 4.77 mV (fast)
     - slow-mode hit missed at ss_hot and ff_hot
   * - 3
     - Input pair 36/0.8 um lvt (29 um2, gm about 1.3 times higher)
     - 3.91 to 4.45 mV over every corner and mode, worst at ff_hot slow
     - correct at every corner in both modes

Fix
---

The input pair is 36/0.8 um (attempt 3). Its offset figures come from the same
draw as the 4.70 to 5.07 mV run, since only sizes changed. The mirror still
has more gm than the pair, so a later revision can lower the offset further
with source degeneration of the mirror and the second stage together.
