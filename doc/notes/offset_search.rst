.. ==========================================================================
.. offset_search.rst    Offset bench as a trip-point search
.. ==========================================================================

Offset bench takes half of CI
=============================

Failure
-------

The offset row took about half of CI's CPU time: 30 seeded samples at each of
four corners in both modes, each a whole-channel DC sweep of VTH, 50 points
at 2 mV and 30 at 0.1 mV round the flip.

Cause
-----

The flip point needs a resolution of about 0.1 mV, and a sweep pays for that
resolution over the whole window. Only the two points that bracket the flip
carry the figure.

Fix
---

The bench now runs a trip-point search on the same channel and seeds. Both
ends of a 100 mV window round the FOUT baseline are solved first, so a flip
outside the window is refused, then 12 halvings closed the bracket to 25 uV
(11 halvings and 49 uV since CI was shortened, doc/notes/ci_time.rst).
Every operating point is appended to the table, and the post script takes the
middle of the narrowest bracket, refusing a table whose bracket is wider than
50 uV, whose points do not order HIT high below and low above, or that holds
fewer than ten points. The search was 14 operating points a sample instead of
80, and is now 13.

Check
-----

The old and the new bench were run on the same channel (the three-stage
discriminator of the drawn core, TIA and follower extracted) and the same 30
seeds at ss_hot in slow mode, the worst corner and mode of the row then
(``signoff sim signoff/channel.toml offset --corner ss_hot --at speed=0``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Sigma
     - Lowest and highest sample
     - Wall time a sample, three at once
   * - DC sweep, 80 points
     - 3.574 mV
     - -4.649 to 7.350 mV
     - 10.3 s
   * - Trip-point search, 14 points
     - 3.578 mV
     - -4.602 to 7.361 mV
     - 2.7 s

The sigma moves by 0.004 mV, within the 0.1 mV asked of the change. The
samples move by up to 0.05 mV, which is the sweep's own interpolation between
its 0.1 mV points.
