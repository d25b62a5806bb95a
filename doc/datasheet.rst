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
- A swing clamp across the TIA, an nfet_01v8 from VDD to IN driven by TIA's
  output, which holds IN up on charges of hundreds of fC so that HIT does not
  split.
- Self-biased constant-gm reference with its start-up, feeding every stage.
- Test-pulse injector: CAL steps a 25.35 fF MIM capacitor (CINJ) from VCAL
  to VSS, which draws CINJ times VCAL out of IN as the sensor does.
- SPEED selects the TIA current, 1 mA (fast) or 200 uA (slow), and scales
  the follower's sink and the discriminator with it.
- EN power-pulses the channel: in sleep every bias line is parked at the rail
  that turns its devices off and the channel draws leakage alone; it gives a
  correct hit about 175 ns after EN rises. HIT is held low before any
  bias line moves when EN falls.

The figure below gives the blocks and the nets between them. Every block is
drawn (section 11).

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
  IN o----+---+----| tia  Rf 5k || Cf  |-->| follower |-->|     disc      |--> HIT
          |   |    +-------------------+   +----------+   +---------------+
        120 fF|        TOUT ~ 0.8 V         FOUT ~ 0.2 V   INP = FOUT, INN = VTH
          +---+---------+
          |   inject    |<--- CAL
          | CINJ 25 fF  |<--- VCAL
          +-------------+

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
   * - CAL
     - input
     - 1.8 V CMOS
     - a rising edge gives a test pulse of CINJ times VCAL; hold low when unused
   * - VCAL
     - input
     - 0 to 1.8 V from a DAC
     - test-pulse amplitude, 0.434 V for 11 fC and 1.58 V for 40 fC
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
     - HIT drives a flip-flop clock pin and 20 fF; EN, SPEED and CAL come
       through kit buffers, and VCAL through a 10 kOhm and 1 pF DAC output
     - in every bench, with CAL low and VCAL at 0 V where no test pulse is
       given

4. Electrical characteristics
=============================

The tables below give one line per row of the sign-off configurations: the
specification's rows (from its locked limits) and the project's own. The worst
figure, its corner and the status are as ``signoff run`` judged them in the
whole run named in the first line; the typical figure is the same run's at tt.
In the channel's rows every block is extracted from its layout (capacitance
only) and the blocks are joined by the upper level's netlist. The channel
drawn whole, wires between blocks and their coupling included, has a
configuration of its own (section 11). The source column names this for each
configuration. A row whose figure starts with the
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
   on 11 fC comes 175 ns after EN at the worst corner (wake row). EN may
   also be high while the supply ramps: a supply detector in the wake block
   holds ARM low until the supply reaches 1.13 to 1.56 V over the corners,
   where the discriminator has its headroom, and HIT gives no edge on
   ramps of 100 us and 10 us (row startup_quiet). The detector draws no
   current while EN is low.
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
6. A test pulse is given with EN high: write VCAL (charge over 25.35 fF),
   wait 6 us (five return time constants at the slowest corner) for the
   injection node to settle on it, then raise CAL. The
   rising edge gives one hit. CAL may fall at any time after 20 ns; the node
   returns to VCAL over about 1 us and gives no HIT edge, at rest or with a
   sensor pulse in flight (testpulse rows). The next test pulse should come
   6 us after the fall.

The wake-up curve below is the wake bench's train at tt: EN rises at 20 ns,
and a sensor pulse comes every 25 ns from the wake time, which runs holding
one pulse each found first.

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
     - 3.80 mW
     - 1.34 mW
     - 0.0024 uA
   * - ss_cold, 1.71 V, -20 C
     - 2.54 mW
     - 0.91 mW
     - 0.00039 uA
   * - ss_hot, 1.71 V, 85 C
     - 3.46 mW
     - 1.24 mW
     - 0.0054 uA
   * - ff_hot, 1.89 V, 85 C
     - 5.75 mW
     - 2.01 mW
     - 0.46 uA

7. Timing curves
================

The curves in this section come from ``make plots``: the hit and jitter
benches at 8, 11 and 40 fC and the loop, model and wake benches, all at tt
with every block extracted.

FOUT and HIT for an 11 fC hit in both modes, with steps of 9.5 ps at most over the pulse:

.. image:: plots/hit.png

Jitter and time walk against charge: the lines are the channel model of
section 10, fitted at tt; the points are the jitter bench (.noise at FOUT over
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

8. Walk correction
==================

HIT's arrival walks with the charge, and HIT's width, the time over threshold
(TOT), grows with it. Both follow from the one pulse shape, so the arrival is
corrected off the chip from the width:

::

    t_c = t_hit - w(T),    w(T) = c0 + c1 x + c2 x^2 + c3 x^3,    x = (T - T_mid) / T_half

T_mid and T_half are the middle and half-span of the calibration widths. w is
fitted by least squares at each corner and mode on sensor pulses of 6, 8,
11, 16, 25 and 40 fC, and judged on 7, 10, 13, 20 and 30 fC, which the fit
does not use (``lla/walk_correction.py``). The walk bench gives all eleven
charges in one pulse train a run, 60 ns apart, with steps of 9.5 ps at most
from each pulse start to past HIT's fall at 40 fC. The noise on the width
reaches the corrected time through the slope of w, so the corrected time
resolution at 11 fC is

::

    sigma_c = sqrt(sigma_t^2 + (dw/dT sigma_T)^2)

with sigma_t the arrival jitter and sigma_T the TOT jitter, the FOUT noise
over FOUT's slope where it rises and where it falls through VTH. The table
gives the whole run of ``signoff run signoff/channel.toml`` named in
section 4, every block extracted. The raw walk is the spread of the held-out
arrivals, and the residual is their spread after the correction (row
walk_residual, 10 ps at most). The model's residual comes from its own
widths and arrivals fitted the same way (section 10).

=========  ====  ========  ==========  =========  ===========  ===========  =======  ============  ======
Corner     Mode  Raw walk  Residual    Model      Arrival      TOT          dw/dT    Corrected     Ratio
                                       residual   jitter       jitter                resolution
=========  ====  ========  ==========  =========  ===========  ===========  =======  ============  ======
tt         slow  482 ps    3.79 ps     2.23 ps    6.04 ps      7.26 ps      -0.571   7.33 ps       1.21
tt         fast  330 ps    0.13 ps     0.55 ps    4.90 ps      8.53 ps      -0.458   6.26 ps       1.28
ss_cold    slow  566 ps    6.20 ps     2.84 ps    5.85 ps      7.04 ps      -0.575   7.12 ps       1.22
ss_cold    fast  378 ps    0.49 ps     0.32 ps    4.29 ps      7.47 ps      -0.473   5.56 ps       1.30
ss_hot     slow  549 ps    4.34 ps     2.73 ps    6.56 ps      8.24 ps      -0.572   8.07 ps       1.23
ss_hot     fast  354 ps    0.16 ps     0.32 ps    4.98 ps      8.94 ps      -0.442   6.36 ps       1.28
ff_hot     slow  409 ps    0.86 ps     1.29 ps    6.78 ps      8.73 ps      -0.534   8.23 ps       1.21
ff_hot     fast  278 ps    0.04 ps     0.36 ps    6.18 ps      11.11 ps     -0.417   7.72 ps       1.25
=========  ====  ========  ==========  =========  ===========  ===========  =======  ============  ======

The corrected resolution stays within 1.5 times the arrival jitter at every
corner and mode (row walk_resolution). The fit stays on sensor-shaped
pulses, since a test pulse arrives within one switch edge and walks
differently (section 9). The third panel of the charge curve in section 7
gives the corrected arrival against charge at tt.

The same train goes on with 50, 100, 200, 400, 700 and 1000 fC, 100 ns
apart. Each gives exactly one HIT edge at every corner and mode (row
large_charges). The TIA's swing clamp holds IN up on these charges, which in
slow mode would otherwise pull TOUT back to rest between a first lobe and
the main pulse and split HIT (``doc/notes/large_charge.rst``). Above about
400 fC HIT may come on the main pulse rather than the first lobe, up to
2.2 ns late at 1000 fC (tt, slow), which is a walk far outside the timing
range and not a second edge.

9. Test pulse
=============

The inject block puts a known charge on IN for calibrating each channel on
the chip (gain, threshold and noise by s-curves, and a time offset). A MIM
capacitor CINJ of 25.35 fF drawn (3.4 um square, top plate on IN) couples the
injection node to IN. The node rests at VCAL. CAL's rising edge turns on a
pull-down that steps the node to VSS within about 0.15 ns, which draws CINJ
times VCAL out of IN, the same sign as the sensor's charge. When CAL falls,
the node returns to VCAL through 1.15 MOhm of res_high_po onto a 0.66 pF MIM,
with a time constant of 0.77 us (ff_hot) to 1.23 us (ss_hot), so the return
edge pushes at most about 55 nA into IN and gives no hit
(``doc/notes/inject.rst``). CINJ and its wiring add about 27 fF to the 120 fF
pad, and every row of section 4 is judged with it on IN. Its devices hold
0.0011 % of the FOUT noise power or less (row inject_noise_share).

The testpulse bench sets VCAL for 11 fC on CINJ's drawn value (0.434 V) and
gives, in one run, a sensor pulse of the same charge, a test pulse at rest, a
CAL fall at rest, and CAL edges 1 ns into a sensor pulse in both directions.
The injected charge is the integral of the current through CINJ and through
the capacitance that extraction adds between IN and the injection node (its
fringe, 1.42 fF). It is held to a kit MIM of CINJ's drawn size stepped by the
same VCAL at the same corner, since the MIM spreads by about 18 % over the
cap corners (row tp_charge, 10 % at most). The fringe puts the charge 4.9 to
6.8 % above the reference. The table gives the same whole run as section 8.

=========  ====  ===========  ==========  =======  ===============  ============  ===========  ============
Corner     Mode  Injected     Reference   Error    Arrival, test    Arrival,      TOT, test    TOT, sensor
                                                   pulse            sensor        pulse
=========  ====  ===========  ==========  =======  ===============  ============  ===========  ============
tt         slow  11.56 fC     10.93 fC    5.76 %   855 ps           1224 ps       1.541 ns     1.623 ns
tt         fast  11.56 fC     10.93 fC    5.76 %   506 ps           799 ps        1.404 ns     1.696 ns
ss_cold    slow  13.48 fC     12.85 fC    4.90 %   1069 ps          1428 ps       1.923 ns     1.878 ns
ss_cold    fast  13.48 fC     12.85 fC    4.91 %   626 ps           903 ps        1.709 ns     1.903 ns
ss_hot     slow  13.48 fC     12.85 fC    4.88 %   1027 ps          1390 ps       1.948 ns     1.917 ns
ss_hot     fast  13.48 fC     12.85 fC    4.88 %   621 ps           889 ps        1.820 ns     2.003 ns
ff_hot     slow  9.84 fC      9.22 fC     6.75 %   708 ps           1061 ps       1.300 ns     1.504 ns
ff_hot     fast  9.84 fC      9.22 fC     6.75 %   436 ps           715 ps        1.315 ns     1.689 ns
=========  ====  ===========  ==========  =======  ===============  ============  ===========  ============

Every test pulse and every sensor pulse gives one correct hit, and no CAL
edge gives a HIT edge of its own, at rest or in flight (rows tp_hit,
tp_false_edges and tp_missed). The test pulse's arrival is taken from CAL's
edge at the channel's pin and the sensor's from the start of its current.

A test pulse arrives within one switch edge, so its arrival and width differ
from the sensor's at the same charge, and the walk correction is fitted on
sensor pulses alone. For the record, the table below gives the test pulse's
arrival less the sensor's w(T) at the test pulse's width, with w fitted on
the walk bench of the same corner and mode: at 11 fC from the whole run, and
at 20 fC from ``make testpulse-20``, which was run before the discriminator's
slow-mode currents were lowered and not run again. A correction fitted on
test pulses would be off by this much on sensor hits.

=========  ====  ========  ========
Corner     Mode  11 fC     20 fC
=========  ====  ========  ========
tt         slow  -415 ps   -321 ps
tt         fast  -435 ps   -361 ps
ss_cold    slow  -330 ps   -193 ps
ss_cold    fast  -373 ps   -276 ps
ss_hot     slow  -344 ps   -237 ps
ss_hot     fast  -353 ps   -261 ps
ff_hot     slow  -463 ps   -405 ps
ff_hot     fast  -446 ps   -381 ps
=========  ====  ========  ========

Mismatch moves each channel's arrival, and the test pulse calibrates a time
offset per channel. ``make calibration`` runs an 11 fC sensor pulse and an
11 fC test pulse in the same 30 seeded samples at ss_hot in slow mode, the
widest of eight samples at ss_hot and ff_hot in both modes. The sensor's
arrival spreads by 117.0 ps (sigma), and by 44.9 ps once each sample's own
test-pulse arrival is taken off, against an aim of 5 ps (stretch rows
arrival_mismatch and arrival_calibrated, missed), in a run made before the
discriminator's slow-mode currents were lowered and not made again. The test pulse takes off
the discriminator's delay, but its steep FOUT hardly moves with the
discriminator's offset, which moves the sensor's arrival by the offset over
FOUT's slope. A threshold trimmed per channel from the s-curves would take
that part off; it is outside the channel (``doc/notes/arrival_calibration.rst``).

10. Channel model
=================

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
- HIT fall: FOUT's fall back through VTH - V_os plus the discriminator's
  fall delay t_0f + k_f / V_od^n_f, fitted as the rise delay is, and HIT's
  width T, the fall less the arrival;
- walk correction: w(T) fitted on the model's own widths and arrivals at the
  calibration charges of section 8, judged at the held-out ones;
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

The tables in doc/model_sweep.rst, generated by ``make model-sweep`` on this
design, give the fitted parameters at every corner and mode with the model's
jitter and walk from 2 to 40 fC beside the transistor points at 8, 11 and
40 fC, and the model's residual walk and width at 11 fC beside the walk
bench's. In the whole run of section 4 the model's residual walk is 0.32 to
2.84 ps against the transistors' 0.04 to 6.20 ps, and its width at 11 fC is
within 34 ps of theirs (section 8). In the same run the FOUT
peak at 11 fC of the model is within 0.30 to 1.1% of the transistors in fast
mode and 1.6 to 3.8% in slow mode, where the transistors' FOUT peak grows
during the pulse by more than any linear model of the AC response gives
(doc/notes/model_fit.rst).

11. Layout
==========

Every block is drawn by one Magic script (layout/), which places the kit's
device generators and wires them with plain paint and vias. Each is DRC-clean
and matches its schematic in its own sign-off configuration, whose one or two
rows a broken block fails, and every bench of the channel simulates all six
extracted. The table gives their size as signoff extracted it.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
   * - tia
     - 653 um2
     - 132 fF
   * - follower
     - 490 um2
     - 64 fF
   * - bias
     - 3730 um2
     - 422 fF
   * - wake
     - 3668 um2
     - 377 fF
   * - disc
     - 1991 um2
     - 358 fF
   * - inject
     - 1554 um2
     - 96 fF

.. image:: plots/tia_layout.png

.. image:: plots/follower_layout.png

.. image:: plots/bias_layout.png

.. image:: plots/wake_layout.png

.. image:: plots/disc_layout.png

.. image:: plots/inject_layout.png

The channel is also drawn whole (``layout/channel.tcl``) from the six built
blocks, joined with plain paint and vias, with IN kept short and away from
every logic line and the bias lines between VSS tracks. Its own
configuration (``signoff/channel_drawn.toml``) checks DRC, LVS, the LEF that
Magic writes, and a correct hit on 8 fC at every corner in both modes with
the whole channel extracted, coupling between nets included. The cell is
223.24 um by 120.52 um. The table gives the pin placement for integration,
from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Position
     - Metal
   * - VDD
     - top and bottom
     - trunks at x 2.30 to 3.80 um and 219.44 to 220.94 um
     - metal4
   * - VSS
     - top and bottom
     - trunks at x 0 to 1.50 um and 221.74 to 223.24 um
     - metal4
   * - IN
     - left
     - y 37.51 um
     - metal3
   * - VCAL
     - left
     - y 3.91 um
     - metal3
   * - CAL
     - bottom
     - x 49.96 um
     - metal4
   * - EN
     - bottom
     - x 54.59 um
     - metal4
   * - SPEED
     - bottom
     - x 61.49 um
     - metal4
   * - VTH
     - top
     - x 118.61 um
     - metal4
   * - HIT
     - right
     - y 52.24 um
     - metal3

The supplies are fourth-metal trunks at both side edges joined by
fifth-metal straps, which a pixel matrix can strap over. The extraction holds
1850 fF of wiring. No capacitor joins IN to HIT, ARM, SLEEP, FAST, EN, SPEED
or CAL, and IN couples to the injection node by 1.89 fF.

.. image:: plots/channel_layout.png

12. Special cases
=================

Crossings. Each block's shortest bench and the walk bench were run at the
crossings of the ranges (ff at 1.71 V and 85 C, ff at 1.89 V and -20 C, ss
with low passives, ff with high passives; ``make crossings``, every block
extracted, recorded in doc/crossings.rst) on this design. No block stopped
working there, both delay rows hold, and the TIA loop kept 45.6 degrees at
ss transistors with low passives in slow mode at -20 C. Two figures fail
there and stand in signoff/pending: HIT rises once during the 10 us supply
ramp at ff with high passives in fast mode (at 1.117 V), and a 400 fC pulse
gives two HIT edges at ss with low passives in slow mode.

Offset on 300 samples. The offset row's worst corner and mode, ff_hot in
fast mode, was run on 300 seeded samples (``make offset-300``) before the
swing clamp, the inject block and the slow-mode change to the
discriminator. It gave a sigma of 3.67 mV and a mean of +9.94 mV, and was
not made again. The 30-sample rows of section 4 give a sigma of 3.22 to
3.57 mV over the corners and modes.

Planted faults. Each configuration carries faults that signoff plants in a
copy and must see fail. The start-up device of the bias block left out of its
schematic and layout fails start_up in the channel and tail_unit_current in
the bias block's own run, and a via left out of the follower's layout fails
LVS, as does a via left out of the inject block's hold resistor. Rf drawn at half its length in the TIA's schematic and layout moves the
model's fitted R_T to 2.2 to 3.0 kOhm at every corner and mode, out of the
tia_transimpedance row. The whole run of section 4 caught both circuit
faults.

13. What stays open
===================

The list below is signoff/pending, which CI prints.

- Mean offset (row offset_mean): the discriminator's trip sits below its
  third stage's balance, so the mean offset is +2.4 to +9.5 mV over the
  corners and modes and a channel fires up to that much below VTH. A trip
  stage matched to the third stage's mirror centred it within 2 mV but cost
  both delay rows and the 6 fC hit (doc/attempts/offset_mean_1.rst). A wider
  mirror with an equal-width NAND centred it within 1 mV and met both delay
  rows on the discriminator's schematic, but still lost the 6 fC hit at
  ff_hot in slow mode (doc/attempts/offset_mean_2.rst).
- Bias-line noise (stretch row bias_noise_share): the bias block carries
  22 to 32% of the FOUT noise power. VBP_TIA is filtered; the VBN and
  VCAS lines and the reference core are not.
- The channel model is below the transistors on the slow-mode FOUT peak by
  more than its 3% aim at the slow corners, inside its 10% row
  (doc/notes/model_fit.rst).
