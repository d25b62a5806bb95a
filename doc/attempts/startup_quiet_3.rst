HIT during a slow supply ramp, attempt 3
========================================

Row: startup_quiet, as in attempt 1.

Change: the ARM NAND's PMOS pull-ups widened from 0.42 um to 1 um, which
raises the NAND's trip on Z at every supply.

Run: startup bench at tt and ss_cold in fast mode and the hit bench at
ss_cold in both modes, bias and wake extracted, discriminator schematic,
with the 120 uA third stage of attempt 2.

Result: one early rise at tt and one at ss_cold. The delay grows by 7 to
10 ps (556 ps slow, 389 ps fast at ss_cold).

Outcome: not kept. Every change inside the discriminator that keeps Z under
the trip while the first stages are starved also moves the trip at full
supply. The fix that remains is a supply or headroom detector in the wake
block that holds ARM low until the discriminator's stages have headroom
(about 1.3 V), which is a new circuit and a change to the drawn wake block.
