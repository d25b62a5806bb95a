.. ==========================================================================
.. disc_slow_mode.rst    Discriminator misses slow-mode hits
.. ==========================================================================

Discriminator misses every slow-mode hit
========================================

Failure
-------

The first discriminator scaled all of its current with SPEED, as the plan had
it (300 uA fast, 60 uA slow). In the whole channel it answered the 11 fC pulse
in fast mode at every corner and missed it in slow mode at every corner
(hit bench, schematic, tt, ss_cold, ss_hot and ff_hot).

Cause
-----

With VTH 20 mV above the baseline, the discriminator sees about 30 mV of
overdrive for about 1 ns. At a fifth of the current each stage is too slow to
carry that into a full swing before the pulse is over. The first stage node
moves only about 45 mV at 40 uA of tail current.

Fix
---

The VBP line, which feeds only the discriminator's tail and second-stage load,
keeps its fast-mode unit current (10 uA) in both modes. VBN still scales 5:1,
so the follower and the discriminator's last stage scale with SPEED. With VBP
at half current (2:1) the hit was still missed at ff_hot in slow mode, so the
line does not scale at all. The 21 VBP units of the discriminator then draw
168 uA more in slow mode, about 0.3 mW, and slow-mode power at tt is 0.97 mW
(power bench, schematic), within the 1.5 mW limit.
