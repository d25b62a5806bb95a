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
  gain stages without a latch, an output inverter; HIT is gated by ARM.
- Self-biased constant-gm reference with its start-up, feeding every stage.
- SPEED selects the TIA current, 1 mA (fast) or 200 uA (slow), and the
  follower's sink with it.
- EN power-pulses the channel: in sleep every bias line is parked at the rail
  that turns its devices off and the channel draws leakage alone; it gives a
  correct hit about 150 ns after EN rises.

The figure below gives the blocks and the nets between them. The TIA and the
follower are drawn (section 9); the wake, bias and discriminator blocks are
schematics.

::

                  EN   SPEED                                   VTH
                   |     |                                      |
                +--v-----v--+  SLEEP, ARM                       |
                |   wake    |----------------------------+      |
                +-----------+                            |      |
                +-----------+  VBP_TIA, VBP_TIA4, VCAS   |  VBN |  VBP, VBN, ARM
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
In the channel's rows the TIA and follower are extracted from their layouts
(capacitance only) and the wake, bias and discriminator blocks are
schematics with junction areas and estimated wire loads. A row whose figure
starts with the model bench is the channel model's, held to that channel.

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
   on 11 fC comes 150 ns after EN at the worst corner (wake row).
4. SPEED may also change with EN high, if VTH for the new mode is written
   within 20 ns of the SPEED edge: a SPEED edge starts SETTLE again, ARM
   holds HIT low, and the mode rows show no false and no missed hit. A SPEED
   edge near the end of SETTLE stretches ARM rather than cutting it (rows
   arm_pulse and hit_runts).

The wake-up curve below is the woken train of the wake bench at tt: EN rises
at 20 ns and a sensor pulse comes every 25 ns.

.. image:: plots/wake.png

6. Power and standby at every corner
====================================

Supply power is specified at tt. The power and standby benches were also run
at every corner (``make power-corners``, TIA and follower extracted), which
gave the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast
     - Slow
     - Standby, EN low
   * - tt, 1.80 V, 27 C
     - 3.02 mW
     - 1.37 mW
     - 0.002 uA
   * - ss_cold, 1.71 V, -20 C
     - 2.08 mW
     - 0.95 mW
     - 0.0002 uA
   * - ss_hot, 1.71 V, 85 C
     - 2.90 mW
     - 1.28 mW
     - 0.005 uA
   * - ff_hot, 1.89 V, 85 C
     - 4.51 mW
     - 2.03 mW
     - 0.29 uA

7. Timing curves
================

The curves in this section come from ``make plots``: the hit and jitter
benches at 8, 11 and 40 fC and the loop, model and wake benches, all at tt
with the TIA and the follower extracted.

FOUT and HIT for an 11 fC hit in both modes, with 10 ps steps over the pulse:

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
stand 8 to 140 mV over VTH as 8 to 40 fC do at tt (V_os from a DC sweep of
VTH, and the delay law, which below 8 mV is extrapolated), and then runs the
whole channel once at 11 fC. Its FOUT peak error is the locked row model_peak; the fitted R_T is
held within a quarter of Rf by the row tia_transimpedance.

The table in doc/model_sweep.rst, generated by ``make model-sweep``, gives the
fitted parameters at every corner and mode with the model's jitter and walk
from 2 to 40 fC beside the transistor points at 8, 11 and 40 fC. In that run
the peak error is 0.04 to 0.80% in fast mode and 2.0 to 4.2% in slow mode. At
11 fC the model's HIT arrival is within 2 ps of the channel's in fast mode and
15 to 44 ps early in slow mode. In fast mode the model's jitter is 1 to 8%
above the transistors' and its walk within 3% of theirs. In slow mode its
jitter at 8 and 11 fC is 7 to 12% above theirs (-5 to 3% at 40 fC) and its
walk 6 to 17% above, because the
transistors' FOUT peak grows during the pulse by 2 to 4% more than any linear
model of the AC response gives (doc/notes/model_fit.rst).

9. Layout
=========

The TIA and the follower are drawn by one Magic script each (layout/), which
places the kit's device generators and wires them with plain paint and vias.
Both are DRC-clean and match their schematics in their own sign-off
configurations, and every bench of the channel simulates them extracted. The
table gives their size as signoff extracted it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
     - Notes
   * - tia
     - 653 um2
     - 128 fF
     - input device with a dummy finger at each end and its own substrate
       ring; Rf a straight res_high_po strip between two dummy strips; Cf a
       MIM capacitor over Rf's FB end; PMOS loads in one n-well with rings
   * - follower
     - 490 um2
     - 64 fF
     - one p+ ring round the cell; the sink has a dummy finger at each end

.. image:: plots/tia_layout.png

.. image:: plots/follower_layout.png

10. Special cases
=================

Crossings. Each block's shortest bench was run at the crossings of the ranges
(ff at 1.71 V and 85 C, ff at 1.89 V and -20 C, ss with low passives, ff with
high passives; ``make crossings``, recorded in doc/crossings.rst). No block
stops working there. The TIA loop keeps 45.3 degrees at ss transistors with
low passives in slow mode at -20 C, the 6 fC stretch hit is missed there, and
the fast-mode discriminator delay is over its budget there as at the slow
sign-off corners.

Offset on 300 samples. The offset row's worst corner and mode, ss_hot in
slow mode, run on 300 seeded samples (``make offset-300``) gives a sigma of
3.66 mV against the 5 mV limit.

Planted faults. Each configuration carries faults that signoff plants in a
copy and must see fail: the start-up device of the bias block left out (fails
start_up), Rf drawn at half its length in the TIA's schematic and layout
(moves the model's fitted R_T to 2.2 to 3.0 kOhm and fails
tia_transimpedance), and a via left out of the follower's layout (fails
LVS).

11. What stays open
===================

The list below is signoff/pending, which CI prints.

- Fast-mode discriminator delay (the project's own 400 ps budget from FOUT's
  crossing to HIT at 11 fC): 550 ps at ss_cold, 444 ps at tt. Three design
  attempts are recorded with the row (doc/attempts/, and the note
  doc/notes/disc_charge_margin.rst); the
  one that came near (443 ps at ss_hot) doubled the discriminator's current,
  which the slow-mode power budget does not allow, since the discriminator's
  current does not scale with SPEED. The row is printed as unmet with its
  best figure. The specification's jitter rows, which the delay serves, are
  met with a margin of four or more.
- Bias-line noise (stretch row bias_noise_share): the bias block carries 23 to
  35% of the FOUT noise power. VBP_TIA is filtered; the VBN and VCAS lines
  and the reference core are not.
- The channel model is 2.0 to 4.2% below the transistors on the slow-mode
  FOUT peak, inside its 10% row and over its 3% aim at ss_cold and ss_hot
  (doc/notes/model_fit.rst).
