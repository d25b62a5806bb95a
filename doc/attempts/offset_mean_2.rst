.. ==========================================================================
.. offset_mean_2.rst    Centred discriminator trip, attempt 2
.. ==========================================================================

Centred discriminator trip, attempt 2
=====================================

Row: offset_mean, the mean offset of the offset bench's 30 samples within
2 mV of zero at every corner and mode. The trip of the ARM NAND sits below
the third stage's balance, so Z crosses it early. With the discriminator
simulated from its schematic the mean offset is +1.65 and +5.80 mV in slow
mode and +2.95 and +9.79 mV in fast mode at ss_cold and ff_hot
(build/h2/base_offset).

Change: the NAND's trip and the third stage's balance were brought
together, with no change of current. The mirror M7 and M8 went from
2/0.3 um in two 1 um fingers to 4/0.3 um in two 2 um fingers, which lowers
their gate voltage at balance towards the NAND's trip. The NAND's Z inputs
were made equal, MGP1 from 0.42 to 2 um and MGN1 from 4 to 2 um, which
raises the trip to the balance. The port list, the FAST switching and the
ARM gating are unchanged. Only xschem/disc.sch was edited, and no layout
was drawn.

A decision that regenerates after the crossing was tried first. These
variants were judged by rerunning the ss_cold folders of build/h2/v1_hit and
build/h2/v2_hit by hand with the disc subcircuit edited (ngspice with the
run's own .spiceinit, then `python3 -m lla.post hit`), and by DC sweeps of
VTH in the same decks. The scratch folders were not kept.

- The mirror at 8/0.3 um in four fingers with the NAND at MGP1 2 um and
  MGN1 4 um, without regeneration (build/h2/v1_hit). Its DC trip was within
  1.2 mV of the baseline, but the delay at ss_cold and ss_hot was 557 to
  563 ps in slow mode and 398 to 402 ps in fast mode.
- On that variant, a PMOS from TAIL3 or from VDD into Z with its gate on
  HITB (0.42/0.5 and 1/0.15 um), so that the falling HITB pushes Z on.
  Every size was 6 to 9 ps slower at ss_cold than the variant without it.
- On the final mirror and NAND, a cross-coupled NMOS pair beside the mirror
  (MXA from MIR with its gate on Z, MXB from Z with its gate on MIR, so the
  two sides stay equal at balance). The output conductance at Z is small,
  so the pair latches as soon as it matters. At 0.42/0.3 um, Z jumped past
  MIR 2 mV over the baseline at ss_cold in fast mode. At 0.42/1 um the DC
  sweep stayed smooth, but 0.42/0.5 and 0.42/1 um made the 11 fC delay at
  ss_cold longer, by 29 and 44 ps in slow mode and by 23 and 34 ps in fast
  mode, because MXB pulls Z down while Z climbs from rest and MXA helps
  only after the crossing.

Regeneration does not help because the delay is spent before the crossing.
A probe of the 8 um variant at ss_cold in slow mode gave these times after
FOUT crosses VTH: the first stage's outputs cross about 115 ps later, the
second stage's about 200 ps later, Z reaches MIR about 405 ps later, and
HIT rises at 545 ps. The three resistor-loaded stages and Z's climb from
rest near VSS set the delay, and the swing after the crossing takes
under 150 ps of it. The early trip used to save the part of that climb that
lies below the NAND's old trip.

Run: the discriminator was simulated from its schematic and every other
block from its extracted layout, with the `layout` line of the disc cell
taken out of the worktree's signoff/channel.toml. The kit cells
sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__dfxtp_1 were also reported as
schematic, as in the reference runs. Every figure below comes from
`signoff sim signoff/channel.toml` with the run folder given in the
following list.

=====================  ======================================================
Run folder             Bench, corners and modes
=====================  ======================================================
build/h2/base_hit      hit 11 fC, ss_cold and ss_hot, both modes, unchanged
build/h2/base_hit2     hit 11 fC, tt and ff_hot, both modes, unchanged
build/h2/base_offset   offset, ff_hot and ss_cold, both modes, unchanged
build/h2/v1_hit        hit 11 fC, every corner, both modes, 8 um mirror
build/h2/v2_hit        hit 11 fC, tt, ss_cold, ss_hot and ff_hot, both modes
build/h2/v2_hit6       hit 6 fC, ss_cold and ff_hot, both modes
build/h2/v2_offset     offset, ff_hot and ss_cold, both modes
build/h2/v2_offset2    offset, tt and ss_hot, both modes
build/h2/v2_walk       walk, ss_cold and ff_hot, slow mode
build/h2/v2_power      power, tt, both modes
=====================  ======================================================

Every offset run holds 30 mismatch samples. "Unchanged" is the
discriminator as it was, also from its schematic.

Not run: walk in fast mode and at tt and ss_hot, the other benches of the
channel (jitter, noise, startup, wake, model and the rest), and the
discriminator's own configuration, which needs a layout.

Result: the table gives the 11 fC delay (hit.disc_delay_ps, build/h2/v2_hit)
and the mean and sigma of offset_mv over the 30 samples, read from the
samples' post.log files (build/h2/v2_offset and build/h2/v2_offset2).

=========  ==========  ==========  ===============  ===============
Corner     Delay fast  Delay slow  Offset mean      Offset sigma
                                   fast, slow       fast, slow
=========  ==========  ==========  ===============  ===============
tt         304.6 ps    424.7 ps    +0.68, -0.43 mV  3.78, 3.13 mV
ss_cold    358.3 ps    507.3 ps    +0.73, -0.02 mV  3.66, 3.18 mV
ss_hot     364.0 ps    506.4 ps    +0.66, -0.41 mV  3.83, 3.11 mV
ff_hot     269.2 ps    369.1 ps    +0.95, -0.83 mV  4.04, 3.14 mV
=========  ==========  ==========  ===============  ===============

The unchanged discriminator from its schematic gives the reference below
(build/h2/base_hit, build/h2/base_hit2 and build/h2/base_offset).

=========  ==========  ==========  ===============  ===============
Corner     Delay fast  Delay slow  Offset mean      Offset sigma
                                   fast, slow       fast, slow
=========  ==========  ==========  ===============  ===============
tt         250.3 ps    364.5 ps    not run          not run
ss_cold    313.9 ps    453.7 ps    +2.95, +1.65 mV  3.72, 3.24 mV
ss_hot     304.5 ps    441.5 ps    not run          not run
ff_hot     163.9 ps    268.9 ps    +9.79, +5.80 mV  4.08, 3.18 mV
=========  ==========  ==========  ===============  ===============

Centring costs 44 to 60 ps in fast mode and 53 to 65 ps in slow mode at tt,
ss_cold and ss_hot on the schematic, and about 100 ps at ff_hot. The other
figures are listed below.

===================================  ==========================  ================
Figure                               Value                       Run folder
===================================  ==========================  ================
hit 6 fC, ss_cold, slow and fast     delay 711 and 465 ps        build/h2/v2_hit6
hit 6 fC, ff_hot, fast               hit, 1.74 mV overdrive      build/h2/v2_hit6
hit 6 fC, ff_hot, slow               missed, 1.50 mV overdrive   build/h2/v2_hit6
walk ss_cold slow                    correct_6fc 1,              build/h2/v2_walk
                                     correct_8fc 1,
                                     hits_correct 11,
                                     large_single_hits 6
walk ff_hot slow                     correct_6fc 0,              build/h2/v2_walk
                                     correct_8fc 1,
                                     hits_correct 10,
                                     large_single_hits 6
power tt, slow and fast              1.334 and 3.789 mW          build/h2/v2_power
===================================  ==========================  ================

Outcome: not adopted. Every offset mean that was run is within 1 mV of
zero, the sigma is unchanged, both delay rows are met on the schematic, and
slow-mode power at tt stays at 1.334 mW with no change of current. The 6 fC
pulse is still lost at ff_hot in slow mode, where it peaks only 1.5 mV over
VTH, so the walk row misses correct_6fc there, as in attempt 1. A
discriminator centred within 2 mV cannot be relied on for a pulse that
clears VTH by 1.5 mV, so offset_mean and hit_6fc conflict at ff_hot in slow
mode unless the front end gives more than about 22 mV at 6 fC there. The
slow-mode margin of 93 ps at ss_cold is also about what the drawn first two
stages cost in attempt 1. The change is four devices in the third stage and
the NAND, so it is cheap to draw once the 6 fC conflict is settled.
