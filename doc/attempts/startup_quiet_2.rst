HIT during a slow supply ramp, attempt 2
========================================

Row: startup_quiet, as in attempt 1.

Change: the third stage's base tail raised from 80 uA to 120 uA (the fast
units lowered from 160 uA to 120 uA, so fast mode keeps 240 uA), with the
pull-down mirror M8 at 1.25 times M7.

Run: startup bench at tt and ss_cold in fast mode, bias and wake extracted,
discriminator schematic.

Result: no early rise at ss_cold, two at tt (58.0 us, a supply of 1.04 V).
The larger tail alone, with M8 equal to M7, leaves one early rise at tt and
one at ss_cold.

Outcome: the larger base tail is kept for the slow-mode delay (546 ps at
ss_cold against 602 ps before); the mirror ratio is not.
