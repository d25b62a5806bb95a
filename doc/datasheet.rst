=====================================
LLA timing channel, SKY130 1.8 V
=====================================

.. contents::
   :local:
   :depth: 1

1. Description
==============

The LLA timing channel is one channel of a pixel readout chip for 4D tracking
with thin AC-LGAD sensors. It takes the current of one sensor pad and gives a
leading-edge hit, HIT, whose rising edge marks the arrival time of the
particle. It is built in SKY130 with 1.8 V devices only.

- Shunt-feedback TIA: cascoded common-source stage with a PMOS load, a 5 kOhm
  res_high_po feedback resistor and a 28 fF MIM feedback capacitor.
- nfet_01v8_lvt source follower, since the TIA output rests near one
  gate-source voltage.
- Continuous-time discriminator: regular-Vt PMOS input pair, two further
  gain stages without a latch, and an ARM NAND with an output inverter.
  Its tails double in fast mode, with half of each resistor load shorted so
  that every stage keeps its levels.
- Self-biased constant-gm reference with its start-up, feeding every stage.
- SPEED selects the TIA current, 1 mA (fast) or 200 uA (slow), and scales
  the follower's sink and the discriminator with it.
- EN power-pulses the channel: in sleep every bias line is parked at the rail
  that turns its devices off and the channel draws leakage alone; it gives a
  correct hit about 175 ns after EN rises. HIT is held low before any
  bias line moves when EN falls.

The figure below gives the blocks and the nets between them. Every block is
drawn (section 9).

::

                  EN   SPEED                                   VTH
                   |     |                                      |
                +--v-----v--+  SLEEP, ARM, FAST                 |
                |   wake    |----------------------------+      |
                +-----------+                            |      |
                +-----------+  VBP_TIA, VBP_TIA4, VCAS   |  VBN |  VBP, FAST, ARM
                |   bias    |-------+-------------+------+------+------+
                +-----------+       |             |             |      |
    pad            +----------------v--+   +------v---+   +-----v------v--+
  IN o----+--------| tia  Rf 5k || Cf  |-->| follower |-->|     disc      |--> HIT
          |        +-------------------+   +----------+   +---------------+
        120 fF         TOUT ~ 0.8 V         FOUT ~ 0.2 V   INP = FOUT, INN = VTH

2. Ports
========

The channel cell (``channel`` in netlist/channel.spice) has the ports below,
in this order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 28 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.71 to 1.89 V
     - analog and digital supply
   * - VSS
     - supply
     - 0 V
     - substrate and ground
   * - IN
     - input
     - rests at one Vgs, about 0.8 V
     - sensor pad; the sensor is AC-coupled
   * - EN
     - input
     - 1.8 V CMOS
     - 1 runs the channel, 0 sleeps
   * - SPEED
     - input
     - 1.8 V CMOS
     - 1 fast (TIA 1 mA), 0 slow (TIA 200 uA)
   * - VTH
     - input
     - 0.1 to 0.5 V from a DAC
     - threshold, 20 mV above the FOUT baseline of the mode
   * - HIT
     - output
     - 1.8 V CMOS
     - high while FOUT is above VTH and the channel is armed

3. Operating conditions
=======================

The channel is specified over the conditions below. Every row of section 4 is
held at the four sign-off corners in the last column, in both modes.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Sign-off corners
   * - Supply VDD
     - 1.71 to 1.89 V
     - tt 1.80 V 27 C; ss 1.71 V -20 C and 85 C (high R and C); ff 1.89 V
       85 C (low R and C)
   * - Temperature
     - -20 to 85 C
     - as above; the loop row adds -20 and 85 C at tt
   * - Sensor
     - 120 fF pad; triangular current, 15 uA peak at 11 fC, 455 ps rise,
       1.01 ns fall, scaled with the charge
     - 2 to 40 fC in the model, 6 to 40 fC on transistors
   * - Threshold
     - VTH 20 mV above the FOUT baseline of the corner and mode
     - set by each bench from its operating point, through a 10 kOhm and
       1 pF DAC output
   * - Loads
     - HIT drives a flip-flop clock pin and 20 fF; EN and SPEED come through
       kit buffers
     - in every bench

4. Electrical characteristics
=============================

The tables below give one line per row of the sign-off configurations: the
specification's rows (from its locked limits) and the project's own. The worst
figure, its corner and the status are as ``signoff run`` judged them in the
whole run named in the first line; the typical figure is the same run's at tt.
In the channel's rows every block is extracted from its layout (capacitance
only), and the upper level adds its wire estimates between blocks. The source
column names this for each configuration. A row whose figure starts with the
model or front bench is the channel model's, held to that channel.

.. include:: datasheet_rows.rst

5. Modes and power pulsing
==========================

The FOUT baseline differs between the modes by about 43 mV at tt, so VTH is
set for each mode. The sequence below changes the mode and power-pulses the
channel.

1. EN low: the channel sleeps. Every bias line is parked off, HIT is held
   low, and the channel draws the standby current of section 6.
2. Set SPEED, and write VTH for that mode (baseline plus 20 mV); let it
   settle through the DAC's 10 kOhm and 1 pF.
3. Raise EN. The wake block holds ARM low through SETTLE while the reference
   and the lines settle, then arms the discriminator. The first correct hit
   on 11 fC comes 175 ns after EN at the worst corner (wake row).
4. SPEED may also change with EN high, if VTH for the new mode is written
   within 20 ns of the SPEED edge: a SPEED edge starts SETTLE again, ARM
   holds HIT low, and the mode rows show no false and no missed hit. A SPEED
   edge near the end of SETTLE stretches ARM rather than cutting it (rows
   arm_pulse and hit_runts). The discriminator's currents follow SPEED
   through FAST, SPEED delayed to the end of the SETTLE kick, so they step
   only while ARM is low (row mode_fast_armed).
5. EN may fall at any time. ARM falls one gate after EN, before SLEEP parks
   any bias line, so HIT gives no edge at rest. A pulse in flight may lose its
   hit or have it cut short, but gives no second edge, and HIT is low within
   5 ns (powerdown rows).

The wake-up curve below is the woken train of the wake bench at tt: EN rises
at 20 ns and a sensor pulse comes every 25 ns.

.. image:: plots/wake.png

6. Power and standby at every corner
====================================

Supply power is specified at tt. The power and standby benches were also run
at every corner (``make power-corners``, every block extracted), which gave
the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast
     - Slow
     - Standby, EN low
   * - tt, 1.80 V, 27 C
     - 3.82 mW
     - 1.47 mW
     - 0.0024 uA
   * - ss_cold, 1.71 V, -20 C
     - 2.55 mW
     - 1.00 mW
     - 0.00037 uA
   * - ss_hot, 1.71 V, 85 C
     - 3.48 mW
     - 1.35 mW
     - 0.0054 uA
   * - ff_hot, 1.89 V, 85 C
     - 5.77 mW
     - 2.22 mW
     - 0.46 uA

7. Timing curves
================

The curves in this section come from ``make plots``: the hit and jitter
benches at 8, 11 and 40 fC and the loop, model and wake benches, all at tt
with every block extracted.

FOUT and HIT for an 11 fC hit in both modes, with steps of 9.5 ps at most over the pulse:

.. image:: plots/hit.png

Jitter and time walk against charge: the lines are the channel model of
section 8, fitted at tt; the points are the jitter bench (.noise at FOUT over
the transient slope at VTH) and the hit bench (HIT arrival, less that at
40 fC) on the whole channel. ``make model-sweep`` gives the same at every
corner in doc/model_sweep.rst.

.. image:: plots/charge.png

The TIA loop gain, probed between FB and IN with the pad on IN and the follower
and discriminator as loads, at -20 and 85 C:

.. image:: plots/loop.png

The noise density at FOUT that the jitter rows integrate from 100 kHz to
10 GHz:

.. image:: plots/noise.png

8. Channel model
================

The model (lla/model.py) writes the channel as its equations:

- sensor current i(t), the triangle above, of Laplace transform I(s);
- TIA: Z_T(s) = R_T / (1 + s / (Q w0) + s^2 / w0^2), two poles;
- follower: A_F(s) = A_F / (1 + s / w_F);
- FOUT: baseline + inverse transform of Z_T(s) A_F(s) I(s);
- noise: sigma^2, the integral of the FOUT noise density from 100 kHz to
  10 GHz;
- jitter: sigma over the slope of FOUT where it crosses VTH;
- HIT arrival: the crossing of VTH - V_os plus the discriminator delay
  t_0 + k / V_od^n at the overdrive V_od of the pulse;
- smallest charge: the charge whose FOUT peak just reaches VTH - V_os.

The model bench takes every parameter from block simulations at the corner
and mode of the run: AC and .noise of the TIA and follower in the channel
with their loads (R_T, w0, Q, A_F, w_F and the density; each fit weighs a
frequency by the sensor pulse's spectrum there), the discriminator behind the
real follower fed with the model's TOUT pulses, sized by the model's gain to
stand 8 to 140 mV over VTH as 8 to 40 fC do at tt (V_os from a trip-point
search of VTH, and the delay law, which below 8 mV is extrapolated), and then
runs the whole channel once at 11 fC. Its FOUT peak error is the locked row
model_peak. The fitted R_T is held within a quarter of Rf by the row
tia_transimpedance, from the bench ``front``, which runs the model bench's
first step alone.

The table in doc/model_sweep.rst, generated by ``make model-sweep``, gives the
fitted parameters at every corner and mode with the model's jitter and walk
from 2 to 40 fC beside the transistor points at 8, 11 and 40 fC. It was
generated on the drawn core before the discriminator followed SPEED and was
not generated again for this design. In the whole run of section 4 the FOUT
peak at 11 fC of the model is within 0.01 to 1.1% of the transistors in fast
mode and 2.0 to 4.5% in slow mode, where the transistors' FOUT peak grows
during the pulse by more than any linear model of the AC response gives
(doc/notes/model_fit.rst).

9. Layout
=========

Every block is drawn by one Magic script (layout/), which places the kit's
device generators and wires them with plain paint and vias. Each is DRC-clean
and matches its schematic in its own sign-off configuration, whose one or two
rows a broken block fails, and every bench of the channel simulates all five
extracted. The table gives their size as signoff extracted it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
   * - tia
     - 653 um2
     - 128 fF
   * - follower
     - 490 um2
     - 64 fF
   * - bias
     - 3730 um2
     - 422 fF
   * - wake
     - 2579 um2
     - 268 fF
   * - disc
     - 1991 um2
     - 355 fF

.. image:: plots/tia_layout.png

.. image:: plots/follower_layout.png

.. image:: plots/bias_layout.png

.. image:: plots/wake_layout.png

.. image:: plots/disc_layout.png

10. Special cases
=================

Crossings. Each block's shortest bench was run at the crossings of the ranges
(ff at 1.71 V and 85 C, ff at 1.89 V and -20 C, ss with low passives, ff with
high passives; ``make crossings``, recorded in doc/crossings.rst) on the
drawn core before the discriminator followed SPEED. No block stopped working
there, and the TIA loop kept 45.3 degrees at ss transistors with low passives
in slow mode at -20 C. These runs were not made again for this design.

Offset on 300 samples. The offset row's worst corner and mode, ff_hot in fast mode, was
run on 300 seeded samples (``make offset-300``) gives a sigma of
3.67 mV (300 samples) against the 5 mV limit, with a mean of +9.94 mV.

Planted faults. Each configuration carries faults that signoff plants in a
copy and must see fail. The start-up device of the bias block left out of its
schematic and layout fails start_up in the channel and tail_unit_current in
the bias block's own run, and a via left out of the follower's layout fails
LVS. Rf drawn at half its length in the TIA's schematic and layout moves the
model's fitted R_T to 2.2 to 3.0 kOhm at every corner and mode, out of the
tia_transimpedance row. The whole run of section 4 caught both circuit
faults.

11. What stays open
===================

The list below is signoff/pending, which CI prints.

- HIT during a slow supply ramp (row startup_quiet): with EN high through a
  100 us ramp, HIT rises once or twice at a supply of 0.8 to 1.17 V, where
  ARM is already high and the discriminator's first stages have no headroom.
  Three attempts inside the discriminator are recorded (doc/attempts/), and
  a detector that holds ARM low until the supply reaches about 1.3 V is the
  fix that remains (doc/notes/supply_ramp.rst).
- Bias-line noise (stretch row bias_noise_share): the bias block carries
  22 to 32% of the FOUT noise power. VBP_TIA is filtered; the VBN and
  VCAS lines and the reference core are not.
- The channel model is below the transistors on the slow-mode FOUT peak by
  more than its 3% aim at the slow corners, inside its 10% row
  (doc/notes/model_fit.rst).
