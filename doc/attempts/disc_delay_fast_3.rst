Fast-mode discriminator delay, attempt 3
========================================

Row: disc_delay_fast, FOUT crossing VTH to HIT rising at 11 fC in fast mode,
400 ps at most (the project's own budget, which serves the jitter rows).

Change: every stage's current doubled (840 uA for the three stages), with
cascodes on the first two stages and longer output-stage devices for more
gain at the third stage's output.

Run: hit bench at 11 fC, fast mode, at tt and ss_hot, schematic.

Result: 359 ps at tt and 443 ps at ss_hot, still over the budget at the slow
corner. The discriminator's current does not scale with SPEED, so the extra
420 uA adds about 0.76 mW in slow mode too: about 2.1 mW against the 1.5 mW
limit at tt, where the built channel draws 1.37 mW (power bench).

Outcome: not kept. The built discriminator (420 uA) gives 444 ps at tt and
550 ps at ss_cold in the whole sign-off run with the TIA and follower
extracted. Recorded in doc/notes/disc_charge_margin.rst.
