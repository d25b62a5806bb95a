HIT during a slow supply ramp, attempt 1
========================================

Row: startup_quiet, HIT rises before the first pulse of the startup bench
(100 us supply ramp with EN following the supply), none allowed.

Failure: with the discriminator that follows SPEED, HIT rose once or twice
during the ramp at every corner in both modes, at a supply of 0.8 to 1.17 V
(1.04 V at tt, 1.17 V at ss_cold). ARM is already high there, because
SETTLE ends about 130 ns after EN passes its inverter's threshold, near
0.6 V. The discriminator's first two stages have no headroom below about
1.1 V (their tails are in triode and the first stage's gain is near 0.4), so
Z rests near 0.5 V instead of near VSS, over the ARM NAND's trip at that
supply.

Change: the third stage's pull-down mirror M8 made 1.25 and 1.5 times M7, so
that Z is pulled low whenever the stage's inputs are balanced or starved.

Run: startup bench at tt and ss_cold in fast mode and the hit bench at
ss_cold in both modes, bias and wake extracted, discriminator schematic.

Result: 1.5 times removes every early rise at tt and ss_cold, but its
systematic offset slows the discriminator by 60 ps in fast mode (442 ps) and
76 ps in slow mode (678 ps), over both delay budgets. 1.25 times leaves two
early rises at tt.

Outcome: not kept.
