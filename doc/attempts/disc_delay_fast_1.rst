Fast-mode discriminator delay, attempt 1
========================================

Row: disc_delay_fast, FOUT crossing VTH to HIT rising at 11 fC in fast mode,
400 ps at most (the project's own budget, which serves the jitter rows).

Change: the first cut's mirror-loaded input stage was replaced by an lvt
PMOS input pair on res_high_po loads, a diode-loaded second stage and a
current-mirror output stage.

Run: hit bench at 11 fC, fast mode, tt, schematic.

Result: 605 ps at tt, so the slow corners were not run. The lvt pair loads
FOUT with about 120 fF of gate, and the diode-loaded second stage has a gain
near one, so the chain's gain-bandwidth stays low.

Outcome: not kept. Recorded in doc/notes/disc_charge_margin.rst.
