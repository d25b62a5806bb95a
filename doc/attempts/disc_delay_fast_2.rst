Fast-mode discriminator delay, attempt 2
========================================

Row: disc_delay_fast, FOUT crossing VTH to HIT rising at 11 fC in fast mode,
400 ps at most (the project's own budget, which serves the jitter rows).

Change: a regular-Vt PMOS input pair (it matches about twice as well as an
lvt pair of the same area, so a quarter of the gate load), a faster second
stage, and an output inverter tripping near the top of the third stage's
output.

Run: hit bench at 11 fC, fast mode, at tt, ss_hot and ss_cold, schematic;
offset bench at ff_hot.

Result: 396 ps at tt, 481 ps at ss_hot and 519 ps at ss_cold, with a
systematic offset of -9 mV at ff_hot, half the 20 mV of threshold.

Outcome: not kept as it was, for its offset. Recorded in
doc/notes/disc_charge_margin.rst.
