.. ==========================================================================
.. offset_mean_1.rst    Centred discriminator trip, attempt 1
.. ==========================================================================

Centred discriminator trip, attempt 1
=====================================

Row: offset_mean, the mean offset of the offset bench's 30 samples within
2 mV of zero at every corner and mode. The trip of the ARM NAND sits below
the third stage's balance, so Z crosses it early and the mean offset is
+2.4 to +6.0 mV in slow mode and +3.2 to +9.5 mV in fast mode.

Change: the NAND's Z input was replaced by a trip stage matched to the third
stage's mirror. M9, an NMOS with its gate on Z, is half of the mirror diode
M7 at its length (1.5/0.15 um against 3/0.15 um). Its load ML (6/0.5 um,
gate on VBP) carries 30 uA, half of M7's 60 uA, so HITB falls when Z passes
MIR at every corner. The ARM switch sits in M9's source and a PMOS pulls
HITB up while ARM is low. The third stage ran 120 uA in both modes so that
the density M9 copies does not follow FAST, and the first two stages ran
160 and 80 uA in slow mode (390 uA in all, 830 uA in fast mode). The
discriminator was drawn again with these devices.

Variants tried on the schematic at ss_cold: the ARM switch in M9's drain
(35 ps slower in slow mode, +2.7 mV at ff_hot), a load of tail units
12/1 um (40 ps slower), the third stage and ML switched with FAST (no faster,
-0.4 to -1.2 mV in fast mode), three inverters after HITB (160 ps slower),
mirror lengths of 0.25 and 0.3 um (45 and 55 ps slower), and more current in
the first three stages or a smaller first-stage load (15 ps at most).

Run: hit, offset (30 samples), walk and power benches with every block
extracted, at the four corners in both modes, and the discriminator's own
configuration.

Result:

=========  ==========  ==========  ===============  ===============
Corner     Delay fast  Delay slow  Offset mean      Offset sigma
                                   fast, slow       fast, slow
=========  ==========  ==========  ===============  ===============
tt         418.9 ps    569.0 ps    -1.18, -1.30 mV  4.32, 4.01 mV
ss_cold    478.1 ps    658.8 ps    -1.00, -1.11 mV  4.17, 3.98 mV
ss_hot     505.6 ps    680.0 ps    -1.26, -1.38 mV  4.32, 3.98 mV
ff_hot     402.8 ps    519.7 ps    -1.82, -1.86 mV  4.75, 4.19 mV
=========  ==========  ==========  ===============  ===============

Every mean is within 2 mV and slow-mode power at tt was 1.261 mW, but both
delay rows fail (400 ps fast, 600 ps slow) and the 6 fC pulse is missed at
ss_cold in slow mode and at ff_hot in both modes, where it peaks about 2 mV
over VTH. Deciding at the true balance costs about 70 ps in each mode on
the schematic, and the drawn first two stages (9.7 fF on XN and XP, 4 fF on
YN and YP) about 80 ps more in slow mode.

Outcome: not kept. The delay rows and the 6 fC hit were met partly by the
early trip. A centred trip needs first stages with less load on their
outputs or a faster decision element, and the discriminator stays as it was
apart from the slow-mode currents (doc/notes/disc_slow_power.rst).
