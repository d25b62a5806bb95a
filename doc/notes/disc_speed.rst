.. ==========================================================================
.. disc_speed.rst    Discriminator current scaled with SPEED
.. ==========================================================================

Discriminator does not follow SPEED
===================================

Failure
-------

The discriminator drew 420 uA in both modes, from VBP alone, and its VBN
port was unused. Its fast-mode delay was 550 ps at ss_cold against the
400 ps budget, and the row had been called out of reach on the ground that
more current would break the slow-mode power row, which held only because
the current did not scale. Fast mode had about 2 mW left under its limit.

Cause
-----

Every stage's current was set once for both modes, so the slow-mode power
row set the fast-mode speed.

Fix
---

- Each stage has a base tail and a fast-mode unit set on the same VBP. The
  fast units join their stage through a PMOS switch in the drain, so VBP sees
  no step when they switch. Fast mode runs 480, 200 and 240 uA in the three
  stages, slow mode 240, 100 and 140 uA.
- Each resistor load is two halves in series. FAST shorts the lower half to
  VSS through an NMOS switch, so a stage whose current doubles keeps its I
  times R and its output level, and the next stage keeps its headroom at
  ss_cold and 1.71 V. Shorting a half, where a parallel segment would also
  work, leaves the slow mode's load capacitance as it was.
- FAST comes from the wake block as SPEED delayed to the end of KICK. ARM
  has fallen 2.5 ns after KICK rose, so the currents step only while ARM is
  low. A latch opened by ARM would do the same, but it could rest in either
  state at an operating point found with EN high.
- Z now rises on a hit straight into the ARM NAND, one gate fewer than the
  inverter, NAND and inverter before. The NAND's NMOS is wide and its PMOS
  minimum, which puts its trip near the third stage's balance.
- The input pair grew from 32 to 48 um (12 um2 a device). The wider pair has
  more gm at the same current, which divides the later stages' offsets, and
  brought the fast-mode offset sigma from 4.5 to 3.7 mV.
- The third stage's base tail was raised from 80 uA to 120 uA, because the
  slow-mode delay was 602 ps at ss_cold with 80 uA once the bias and wake
  blocks were extracted. With the discriminator drawn it was raised to
  140 uA, its fast units lowered to 100 uA, and its pair and mirror narrowed
  (doc/notes/disc_layout.rst, section 2).

Steps
-----

The table gives the discriminator delay at 11 fC at ss_cold on the hit bench
(TIA and follower extracted, the other blocks schematic) and the offset
sigma on 30 seeded samples at the worst corner, for the steps that led to
the design. Only fast-mode current was added.

.. list-table::
   :header-rows: 1

   * - Step
     - Fast
     - Slow
     - Offset sigma, fast and slow
   * - Every stage doubled in fast mode, old output chain
     - 454 ps
     - not run
     - not run
   * - Every stage tripled, old output chain
     - 442 ps
     - not run
     - not run
   * - Doubled, wider inverter, NAND and output inverter
     - 424 ps
     - not run
     - not run
   * - Doubled, Z rising into the NAND
     - 400 ps
     - not run
     - not run
   * - Stages 2, 2 and 3 times, minimum NAND PMOS
     - 364 ps
     - 535 ps
     - 4.83 and 3.93 mV (ff_hot)
   * - As above, third-stage pair 8 um
     - 356 ps
     - 555 ps
     - 4.49 and 3.68 mV (ff_hot)
   * - As above, input pair 48 um
     - 361 ps
     - 571 ps
     - 3.71 and 3.09 mV (ff_hot)

The three earlier attempts at the fast-mode budget (doc/attempts/) kept the
same current in both modes.
