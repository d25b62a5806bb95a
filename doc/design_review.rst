.. ==========================================================================
.. design_review.rst    Review findings of the channel plan and their cover
.. ==========================================================================

=====================
Design review results
=====================

1. Findings
===========

The plan of the channel was reviewed before design by working concrete cases
through it at the worst corner. Each finding below was fixed in the plan or in
the circuit, and each has the test or sign-off run that covers it. No limit of
the specification was eased for any of them.

The table lists the failing case, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing across Rf. res_high_po puts its capacitance to the body and the
       cascode hides Cgd, so the loop is damped only by the amplifier's own
       poles, near 20 degrees of margin in fast mode and worse at ff and
       -20 C. Noise at FOUT rises with the peaking.
     - high
     - Cf, a MIM capacitor across Rf, sized in slow mode, where gm is lowest.
     - stability row (every corner, both modes, -20 C and 85 C), jitter rows
   * - 2
     - The wake rule asked for HIT low in the microsecond before each pulse of
       a 25 ns train, so no slot could be correct. A search for the first slot
       after which all are correct would print the end of an all-false train.
     - high
     - Each slot is judged on its own, the train runs to 1.5 us, and wake_ns
       exists only when the last ten slots are correct.
     - wake_up row, and the wake-rule tests of ``tests/test_rules.py`` (known
       wake time, all-false train, late slot)
   * - 3
     - With the reference started by the SETTLE one-shot, a slow supply ramp
       with EN high never fires SETTLE and the beta multiplier can stay off.
       An 80 ns EN dip leaves the one-shot capacitor charged.
     - high
     - A level-sensitive start-up armed while SLEEP is low, which injects only
       while the core is off. SETTLE only blanks HIT. The one-shot capacitor is
       discharged while EN is low.
     - start_up row (100 us ramp, then EN dips of 50 ns, 200 ns and 2 us, at
       every corner)
   * - 4
     - The startup ratio is about 1.00 for a reference that is dead after the
       ramp and after the EN cycle alike.
     - medium
     - The startup bench gives an 11 fC pulse after each start and prints the
       ratio only when every pulse gives a correct hit, with both currents.
     - start_up row, ``test_startup_post_withholds_the_ratio_after_a_missed_hit``;
       the planted fault startup_device_removed (the injection device MS5
       left out of the schematic and the layout), which fails start_up in
       the channel and tail_unit_current in the bias block's own run
   * - 5
     - The loop bench lacked the 120 fF pad and the discriminator load, so it
       read 46 to 54 degrees where the channel has 41 to 44.
     - medium
     - The loop bench opens the loop of the whole channel between FB and IN,
       with the pad on IN and the discriminator on the follower.
     - stability row
   * - 6
     - A filtered VBP_TIA line whose current scales with SPEED slews about
       8 times slower in slow mode at ss_cold, so wake-up takes 0.7 to 2 us.
     - medium
     - No bias-line decoupling. VBP_TIA carries the same current in both
       modes and SPEED switches TIA load fingers.
     - wake_up row in slow mode at ss_cold; the noise bench gives the bias
       block's share of the FOUT noise power (stretch row bias_noise_share).
       It showed the VBP_TIA line far above a tenth, so that line is now
       filtered; the rest of the bias block is still above a tenth and stands
       in signoff/pending
   * - 7
     - A SPEED edge with EN high moves FOUT at once, which gives one long
       false HIT or missed hits, and nothing blanked HIT.
     - low
     - SETTLE also fires on each SPEED edge.
     - mode_change and mode_hits rows
   * - 8
     - The power budget claimed a third of each limit left for the corners,
       but a constant-gm reference at ff, 85 C and low resistance runs up to
       1.8 times its typical current.
     - low
     - The claim is removed, and the datasheet gives power at every corner.
     - power bench at every corner (``make power-corners``)

2. Cases from the second review
===============================

Two more cases were worked through the plan after the first review. Both held
and both are fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A false HIT at every wake-up passes every row. ARM opens at about
       105 ns, an unsettled baseline pulses HIT from 112 to 116 ns, and the
       slot at 125 ns looks at HIT only from 120 ns, so the train forgives it.
       The hit and startup benches did not look from EN either.
     - high
     - The wake bench adds a quiet run with EN rising and no pulse until
       wake_ns. HIT must stay low from EN until that pulse and then give one
       correct hit, or there is no wake_ns. The startup pulses come 1 us after
       each start, and the hit rule holds HIT low for that whole microsecond.
     - wake_up row (``lla.wake``), start_up row,
       ``test_a_false_hit_at_arm_release_is_forgiven_by_the_train_but_not_by_the_quiet_run``
   * - 10
     - No order or deadline is given for changing VTH with SPEED. With EN
       high, a slow-to-fast change raises the FOUT baseline by more than the
       20 mV margin, so HIT goes high once SETTLE ends if VTH is written late
       over slow control.
     - medium
     - The datasheet gives the sequence (EN low, change SPEED and VTH, let VTH
       settle, EN high). A change with EN high is supported only when VTH for
       the new mode is written within 20 ns of the SPEED edge, so that it has
       settled before the shortest SETTLE ends.
     - mode bench, which writes VTH at that deadline (mode_change and
       mode_hits rows)

3. Review of the first cut
==========================

The first cut of the whole channel was simulated again at the four corners,
with the sensor's current scaled in amplitude at the same shape. The fixes
were run with the TIA and the follower extracted. Six faults
were found. Each is fixed, or stands in the pending list with its reason, and
each has its own row or run.

The table lists the failing case, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - No charge margin. At 9.5 fC FOUT rises 16 to 23 mV above VTH for
       about 1 ns and there is no HIT at tt in slow mode, nor at ss_hot and
       ff_hot in either mode. The discriminator took 1.15 ns (fast) and
       1.32 ns (slow) from FOUT's crossing to HIT at 11 fC, so it filtered
       short overdrives. Every locked row used 11 fC alone.
     - high
     - A three-stage discriminator of the same kind, biased from VBP in both
       modes, with a regular-Vt input pair on resistor loads
       (doc/notes/disc_charge_margin.rst). It answers 6, 8 and 11 fC at every
       corner in both modes. The fast-mode delay is still over its 400 ps
       budget at three corners after three recorded attempts, and that row
       stands in the pending list.
     - rows hit_8fc (binding), hit_6fc (stretch), disc_delay_fast (400 ps)
       and disc_delay_slow (600 ps) of the hit bench, which prints
       disc_delay_ps and overdrive_mv; the walk bench prints the arrival
       from 8 to 40 fC
   * - 12
     - The transient decks had no maximum step, so ngspice took steps of
       330 ps before the HIT edge and near 1 ns after it, and the plotted
       HIT was a trapezoid.
     - medium
     - Breakpoints over each pulse window, from a source tied to nothing
       else, first 10 ps apart and now 18 ps apart, which holds the step to
       about 9.5 ps (doc/notes/time_step.rst).
     - the hit bench run again with the grid at 5 ps moves the arrival by
       0.01 ps or less; the wake bench's settled run with the 10 ps and
       18 ps grids differs by 0.07 ps (doc/notes/time_step.rst)
   * - 13
     - The follower's sink had 78 mV above VDSAT at tt in fast mode and
       38 mV at ss_hot. In slow mode 30 uA drove the discriminator's input
       pair, and the follower's gain grew with the pulse height.
     - medium
     - The sink is 30 units at half the current density, and the VBN line
       scales 3:1, which gives the follower 50 uA in slow mode
       (doc/notes/follower_sink.rst). Linearity is still missed in slow mode.
     - row sink_headroom (50 mV or more, every corner, both modes) of the
       headroom bench; stretch row linearity
   * - 14
     - In slow mode HIT fell 3.4 ns after FOUT fell below VTH at tt, because
       the third stage's pull-down scaled 5:1 with VBN. The walk correction
       that follows reads HIT's width.
     - medium
     - The new output stage pulls down through a mirror of its own pair
       current, from VBP in both modes (doc/notes/hit_fall.rst).
     - stretch row tot_error (within 1 ns) of the hit bench, which prints
       tot_error_ns
   * - 15
     - Offset sigma of 4.45 mV on 30 samples lies inside the spread of a
       30-sample sigma against the 5 mV limit.
     - low
     - A 300-sample run at the worst corner and mode, outside CI.
     - ``make offset-300``, recorded in the README
   * - 16
     - A SPEED edge near the end of SETTLE gave an ARM pulse of 0.41 to
       1.1 ns, and with a pulse over VTH at that moment HIT gave pulses
       shorter than 1 ns.
     - low
     - ARM follows the NOR through a stretch that falls about 2.5 ns late,
       so every ARM pulse outlasts the discriminator's delay
       (doc/notes/arm_race.rst).
     - rows arm_pulse (1 ns or more) and hit_runts (none) of the arm bench,
       with the SPEED edge from 0.2 ns before to 0.6 ns after ARM rises

4. Review of the drawn core and of the plan beyond the specification
=====================================================================

The channel with the TIA and follower drawn and extracted, the three-stage
discriminator and the model were read and simulated once more, and the plan
for the work beyond the specification was read against the landed circuit.
The failing cases below are as measured on the landed tree where a bench
could run them (the powerdown bench on the drawn core), and as estimated by
the review otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - HIT pulsed at every power-down in fast mode. With FOUT at rest, HIT
       rose to the full supply 0.99 ns after EN fell and fell at 1.83 ns at
       tt, and from 0.79 to 1.65 ns at ff_hot (powerdown bench on the drawn
       core). SLEEP parked the discriminator's tails while the stretched ARM
       was still high, and no bench looked at HIT while EN fell or was low.
     - high
     - ARM is the NOR of the stretched ARM_N and EN_B, so it falls at once
       when EN falls, two gates before SLEEP moves a bias line. Z now rests
       low, so parked tails give no hit (doc/notes/powerdown.rst).
     - powerdown bench, rows powerdown_false_edges, powerdown_flight_rises,
       powerdown_high_after and powerdown_hits, every corner, both modes;
       row startup_quiet on the supply ramp, which stands in signoff/pending
   * - 18
     - The discriminator drew 420 uA in both modes and its VBN port was
       unused, where the specification has SPEED scale it. The fast-mode
       delay row (550 ps at ss_cold against 400 ps) was called out of reach
       for a slow-mode power reason that did not apply to fast mode.
     - high
     - Fast-mode tail units per stage, load halves shorted in fast mode,
       Z rising into the ARM NAND, a wider input pair, and a 140 uA third
       stage in slow mode (doc/notes/disc_speed.rst). The out_of_reach key
       is withdrawn.
     - rows disc_delay_fast and disc_delay_slow of the channel and of the
       discriminator's own configuration; power rows; offset row in both
       modes; mode rows
   * - 19
     - The drawn blocks' rows passed a broken block. The follower's row was
       its gain at 1 kHz, which 0.845 to 0.892 still met with the sink's
       gate on VSS (run on a copy), and the TIA's bench biased it from ideal
       current sources.
     - medium
     - The follower's row is its bandwidth, the TIA is biased through kit
       resistors, and the bias, wake and discriminator blocks got rows of
       the same kind (doc/notes/block_rows.rst).
     - each block's configuration of kind analog, with the broken copies
       recorded in the blocks' notes
   * - 20
     - CI took 27 min 26 s on a clean clone with 8 cores, half of it the
       offset row, and three more drawn blocks would take it past 30 min.
     - medium
     - The offset bench is a trip-point search of 13 operating points a
       sample instead of an 80-point sweep, with the same sigma on the same
       seeds within 0.004 mV (doc/notes/offset_search.rst). With every block
       drawn, CI took 58 min, and the wake train was cut to 20 slots, the
       grids moved to 18 ps apart, the TIA and follower fit made a bench of
       its own for the Rf fault and the model bench shortened
       (doc/notes/ci_time.rst).
     - the offset row, 35 of 155 CPU-minutes of the channel's whole run of
       22 min 0 s on 8 cores; CI wall time on a clean clone in the README
   * - 21
     - The generated datasheet read "met on the schematic" where blocks
       were extracted, and row 4 of this table still called the start-up
       fault unbuilt.
     - low
     - The datasheet generator names each figure's source from the
       configuration's cells, and row 4 names the fault.
     - doc/datasheet_rows.rst, tests/test_datasheet.py
   * - 22
     - Doubling the discriminator's tails in fast mode on the same loads
       would double each stage's output level, put the input pair in triode
       and leave the next tail without headroom at 1.71 V (estimate).
     - high
     - The lower half of each load is shorted in fast mode, so I times R
       stays put.
     - fast-mode hit and delay rows at ss_cold
   * - 23
     - With the discriminator's current switched by SPEED, a SPEED edge with
       EN high would step its bias while the stretched ARM is still high
       (estimate: a false pulse of up to about 2 ns).
     - high
     - FAST is SPEED delayed to the end of KICK, after ARM has fallen.
     - mode bench with a 10 ps grid round both SPEED edges and a 40 fC pulse
       in flight at each, rows mode_change, mode_hits, mode_flight and
       mode_fast_armed (no FAST edge while ARM is high)
   * - 24
     - A test pulse that steps the injection node up pushes charge into IN,
       the opposite sign to the sensor, so TOUT falls and no hit comes; the
       right sign would come only on the return edge.
     - high
     - The injection node rests at VCAL and CAL steps it to VSS through a
       pull-down, which draws CINJ times VCAL out of IN as the sensor does.
       On CAL's fall the node returns through a 1.15 MOhm res_high_po into a
       0.66 pF MIM, over about 1 us (doc/notes/inject.rst).
     - rows tp_hit, tp_charge, tp_false_edges and tp_missed of the testpulse
       bench (CAL edges at rest and 1 ns into a sensor pulse, every corner,
       both modes); the inject block's injected_charge row
   * - 25
     - A test pulse arrives within one switch edge, so its width and walk
       differ from the sensor's triangle at the same charge, and a 10 fF
       CINJ reaches only about 17 fC. A walk correction fitted on test
       pulses would miss sensor hits by tens of ps (estimate).
     - medium
     - The walk is fitted on sensor-shaped pulses alone. The test pulse's
       arrival and width are printed beside the sensor's at the same charge.
       CINJ is 25.35 fF drawn, so 40 fC needs 1.58 V of VCAL.
     - rows walk_residual and walk_resolution of the walk bench; the
       testpulse bench's tp_tot_ns and sensor_tot_ns at 11 fC, and
       ``make testpulse-20`` at 20 fC, recorded in the datasheet
   * - 26
     - A jitter row on the channel drawn whole cannot see a HIT edge coupled
       onto IN (about 1.8 fC through 1 fF), which can pull an 8 fC pulse back
       under VTH and make HIT chatter.
     - medium
     - The channel is drawn whole by one script with IN short and away from
       HIT, ARM, SLEEP, FAST, EN, SPEED and CAL, and the bias lines between
       VSS shields. Its extraction (capacitance only, coupling included)
       holds no capacitor from IN to any of those nets. IN couples to the
       injection node by 1.89 fF, 0.47 fF of it from the channel's wires
       (doc/notes/channel_layout.rst).
     - configuration channel_drawn, row drawn_hit_8fc (a correct hit on
       8 fC with the whole channel extracted, every corner, both modes),
       DRC, LVS and LEF; jitter and walk of the whole extraction recorded in
       the README (``make drawn-record``)
   * - 27
     - In slow mode a 400 fC pulse at tt, and 700 fC at ff_hot, gave two
       HIT pulses. IN fell to -0.27 V while the TIA slewed, its fall through
       Cf pulled TOUT back to rest for about 0.5 ns between a first lobe and
       the main pulse, and the first HIT's width was wrong.
     - medium
     - A swing clamp in the TIA, an nfet_01v8 from VDD to IN with its gate on
       OUT, which is off at rest and for normal charges and sources IN once
       OUT less IN passes its threshold (doc/notes/large_charge.rst).
     - row large_charges (one HIT edge for each of 50, 100, 200, 400, 700
       and 1000 fC in one train, every corner, both modes)

5. Review of the drawn blocks
=============================

The channel with all six blocks drawn and extracted was read and simulated
again. The failing cases below were measured on that tree.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The discriminator's NAND trip sits below the third stage's balance,
       so Z crosses it early. The mean offset of 30 samples was +1.5 mV
       (ss_cold, slow) to +8.6 mV (ff_hot, fast), +9.9 mV on 300 samples at
       ff_hot in fast mode, worst sample 19.2 mV. That channel's threshold
       is 0.8 mV over its baseline, where FOUT's noise is 0.54 mV rms, so it
       fires on noise. The delay rows were met partly by the shift.
     - medium
     - Not fixed yet. A trip stage matched to the third stage's mirror
       centred the mean within 2 mV at every corner and mode but took both
       delay rows and the 6 fC hit with it (doc/attempts/offset_mean_1.rst).
       A wider mirror and an equal-width NAND centred it within 1 mV and
       met both delay rows on the discriminator's schematic, but the 6 fC
       pulse, 1.5 mV over VTH at ff_hot in slow mode, was still lost
       (doc/attempts/offset_mean_2.rst). The early trip stays and the row
       stands in signoff/pending.
     - row offset_mean (30 samples, every corner, both modes, pending);
       stretch row noise_crossings (Rice's rate at the threshold of a
       channel at the offset rows' limits); the datasheet's table of the
       rate at each corner's own 3-sigma threshold
   * - 29
     - Slow-mode power was 1.473 mW at tt against the 1.5 mW limit. The
       discriminator drew 480 uA in slow mode, more than twice the TIA.
     - medium
     - The discriminator's first two stages run 180 and 80 uA in slow mode
       (240 and 100 uA before), with the slow delay and the 6 fC hit still
       met (doc/notes/disc_slow_power.rst).
     - row power_slow_margin (1.35 mW at tt)
   * - 30
     - CI took 44 min 3 s on a clean clone. The wake bench took 83 of the
       channel's 270 run-minutes, the offset 42, powerdown and model 24
       each, and ``make typical`` ended in a make error beside another run.
     - medium
     - The wake bench finds the first correct slot from runs that hold one
       pulse each, stepping from a guess, then runs one train of ten slots
       from it, so no slot before the wake time is simulated with a grid.
       The offset search spans 60 mV in 8 halvings. The wake train had
       been cut and the grids and the model bench shortened before
       (row 20). The powerdown bench keeps its grids, which the review
       found sound.
     - CI wall time in the README and doc/notes/ci_time.rst
   * - 31
     - HIT rose once or twice during the 100 us supply ramp with EN high, at
       0.8 to 1.17 V of supply, where ARM is already high and the
       discriminator has no headroom.
     - medium
     - A supply detector in the wake block holds ARM low until the supply
       reaches 1.13 to 1.56 V over the corners, with 51 to 70 mV of
       hysteresis, and draws nothing while EN is low
       (doc/notes/supply_detector.rst).
     - row startup_quiet on 100 us and 10 us ramps, every corner, both
       modes; the wake block's rows supply_trip and supply_hysteresis;
       standby row
