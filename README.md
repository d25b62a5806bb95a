# LLA timing channel

This IP is one timing channel of a pixel readout chip for 4D tracking with thin
AC-LGAD sensors, in SKY130 with 1.8 V devices only. It takes the current of one
sensor pad and gives a leading-edge hit (HIT) whose rising edge marks the
arrival time. A shunt-feedback TIA with a 5 kOhm res_high_po feedback resistor
drives an nfet_01v8_lvt source follower and a continuous-time discriminator. A
constant-gm reference biases every stage, SPEED trades power for timing in the
TIA, the follower and the discriminator alike, and EN power-pulses the channel
between beam spills. In sleep every bias line is parked at the rail that turns
its devices off, so the channel draws leakage alone, and it gives a correct
hit within about 175 ns of EN. A rising edge on CAL injects a test pulse of
CINJ times VCAL through a 25.35 fF MIM capacitor on IN, for calibrating each
channel on the chip, and HIT's width (the time over threshold) corrects the
arrival's walk off the chip. Every block is drawn in Magic, and every row
below is judged with all six blocks extracted.

```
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
```

## 1. Results

The table below gives each row of `signoff/channel.toml` as the whole
`signoff run signoff/channel.toml` of the last clean-clone CI run (section 2,
commit b56006b, 2026-12-22) printed it, at tt, ss_cold, ss_hot and ff_hot in
both modes. In that run all six blocks (wake, bias, tia, follower, disc,
inject) are extracted from their layouts (capacitance only) and joined by the
upper level's netlist. The channel drawn whole, with the wires between
blocks, is judged in a configuration of its own (section 8). The two model
rows compare the channel model, fitted to block simulations of the same run,
with that channel. The datasheet, `doc/datasheet.rst`, gives every row with
its typical figure as well.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Correct hit on 11 fC, typical corner | 1 | 1 | tt, slow | met |
| Correct hit on 11 fC, every corner | 1 | 1 | tt, slow | met |
| Fast-mode jitter at 11 fC | 30 ps | 6.17 ps | ff_hot, fast | met |
| Slow-mode jitter at 11 fC | 60 ps | 6.77 ps | ff_hot, slow | met |
| Fast-mode supply power | 5 mW | 3.8 mW | tt, fast | met |
| Slow-mode supply power | 1.5 mW | 1.34 mW | tt, slow | met |
| Standby supply current, EN low | 2 uA | 0.462 uA | ff_hot, fast | met |
| Enable to first correct hit on 11 fC | 1000 ns | 175 ns | ss_cold, slow | met |
| Discriminator offset sigma, untrimmed | 5 mV | 3.57 mV | ss_cold, slow | met |
| TIA loop phase margin | 45 deg | 50.6 deg | ss_cold, slow, -20 | met |
| Supply current after a slow supply ramp over that after an enable | 0.95 to 1.05 | 1 | tt, slow | met |
| Model against transistors, follower peak at 11 fC | 10 % | 3.81 % | ss_hot, slow | met |
| Enable to first correct hit on 11 fC (stretch) | 200 ns | 175 ns | ss_cold, slow | met |
| Follower peak linearity up to 30 fC (stretch) | 5 % | 3.02 % | ss_hot, slow | met |
| No false HIT when SPEED toggles with EN high and VTH follows by its deadline (own) | 0 | 0 | tt, slow | met |
| A correct hit after each SPEED change with EN high (own) | 0 | 0 | tt, slow | met |
| Share of the bias block in the FOUT noise power (own, stretch) | 10 % | 34.3 % | ff_hot, fast | missed, pending |
| Mean discriminator offset over the mismatch samples (own) | -2 to 2 mV | 9.48 mV | ff_hot, fast | missed, pending |
| Slow-mode supply power, with margin under the limit (own) | 1.35 mW | 1.34 mW | tt, slow | met |
| Noise crossings of the 3-sigma channel's threshold, Rice's formula on the FOUT density (own, stretch) | 1000 Hz | 719 Hz | ff_hot, fast | met |
| TIA transimpedance fitted by the channel model, within a quarter of Rf (own) | 3.75 to 6.25 kOhm | 4.15 kOhm | ff_hot, slow | met |
| Correct hit on 8 fC, same pulse shape (own) | 1 | 1 | tt, slow | met |
| Correct hit on 6 fC, same pulse shape (own, stretch) | 1 | 1 | tt, slow | met |
| One correct hit on each of the eleven charges of the walk train, 6 to 40 fC (own) | 11 | 11 | tt, slow | met |
| Arrival after the walk correction, peak to peak over the charges left out of the fit (own) | 10 ps | 6.2 ps | ss_cold, slow | met |
| Corrected time resolution at 11 fC over the arrival jitter (own) | 1.5 | 1.3 | ss_cold, fast | met |
| Charges of 50, 100, 200, 400, 700 and 1000 fC in one train that give exactly one HIT edge (own) | 6 | 6 | tt, slow | met |
| Discriminator delay at 11 fC, fast mode (own) | 400 ps | 382 ps | ss_cold, fast | met |
| Discriminator delay at 11 fC, slow mode (own) | 600 ps | 579 ps | ss_cold, slow | met |
| HIT width less FOUT's time above VTH at 11 fC (own, stretch) | -1 to 1 ns | 0.875 ns | ss_hot, fast | met |
| Correct hit on an 11 fC test pulse at rest (own) | 1 | 1 | tt, slow | met |
| Charge through CINJ against CINJ times VCAL (own) | 10 % | 6.75 % | ff_hot, fast | met |
| HIT rises that answer no sensor pulse or CAL rise, CAL edges at rest and in flight (own) | 0 | 0 | tt, slow | met |
| Sensor pulses and test pulses without a hit, CAL edges at rest and in flight (own) | 0 | 0 | tt, slow | met |
| Share of the inject block in the FOUT noise power (own) | 10 % | 0.000992 % | ss_hot, fast | met |
| Follower sink VDS less VDSAT at the idle operating point (own) | 50 mV | 67.4 mV | ss_hot, slow | met |
| Shortest ARM pulse when SPEED changes at the end of SETTLE (own) | 1 ns | 3.71 ns | ff_hot, fast | met |
| HIT pulses under 1 ns when SPEED changes at the end of SETTLE with FOUT over VTH (own) | 0 | 0 | tt, slow | met |
| HIT rises that answer no sensor pulse, across EN falls and rises at rest and in flight (own) | 0 | 0 | tt, slow | met |
| HIT rises for a 40 fC pulse in flight at an EN fall, up to the next EN rise (own) | 1 | 1 | tt, slow | met |
| Time HIT stays high after EN falls with a pulse in flight (own) | 5 ns | 1.41 ns | ss_cold, fast | met |
| Correct hits on the 11 fC pulses away from the EN edges of the powerdown bench (own) | 2 | 2 | tt, slow | met |
| HIT rises for a 40 fC pulse in flight at a SPEED edge with EN high (own) | 1 | 1 | tt, slow | met |
| Edges of the discriminator's FAST select while ARM is high (own) | 0 | 0 | tt, slow | met |
| HIT rises before the first pulse of the startup bench, supply ramp with EN high (own) | 0 | 0 | tt, slow | met |

The walk train gives HIT's arrival and width for eleven charges from 6 to
40 fC in one run. The walk from 8 to 40 fC is 275 ps (ff_hot, fast) to
506 ps (ss_cold, slow). Corrected from HIT's width with a cubic w(T) fitted
on six of the charges, the arrival of the other five spreads by 0.04 ps
(ff_hot, fast) to 6.20 ps (ss_cold, slow), and the corrected resolution at
11 fC is 1.21 to 1.30 times the arrival jitter (datasheet, section 8). The
offset samples of the 30-sample row have a mean of +2.4 mV (ss_cold, slow) to
+9.5 mV (ff_hot, fast) over the corners and modes, positive where HIT fires
below VTH, so the row offset_mean is missed and stands in signoff/pending
(section 6).

The test pulse's charge, the current through CINJ and its extracted fringe,
is 4.9 to 6.8 % above a kit MIM of CINJ's drawn size stepped by the same
VCAL, the fringe being the difference (datasheet, section 9). Over 30
mismatch samples at ss_hot in slow mode (`make calibration`, outside CI), the
11 fC arrival spreads by 117.0 ps (sigma), and by 44.9 ps once each sample's
own test-pulse arrival is taken off, against a stretch aim of 5 ps. That run
was made before the discriminator's slow-mode currents were lowered and was
not made again. The test
pulse takes off the discriminator's delay but not its offset
(`doc/notes/arrival_calibration.rst`).

The drawn blocks have configurations of their own, in which every figure comes
from the extracted layout. Each ended in SIGNOFF PASS, with the figures below.

| Block | Row | Limit | Worst figure | DRC | LVS | Area |
|---|---|---|---|---|---|---|
| tia | TOUT peak on 11 fC, kit-resistor bias, follower input as load | 38 mV | 45.9 mV (ff_hot, slow) | 0 errors | match | 653 um2 |
| follower | bandwidth from IN to OUT, discriminator input as load | 0.4 GHz | 0.578 GHz (ss_hot, slow) | 0 errors | match | 490 um2 |
| bias | discriminator tail unit current after a 2 us supply ramp | 5 to 20 uA | 7.69 uA (ss_cold, fast) | 0 errors | match | 3730 um2 |
| wake | SETTLE length from EN to ARM, next stages as load | 70 to 200 ns | 98.8 ns (ff_hot, slow) | 0 errors | match | 3668 um2 |
| wake | supply at which ARM rises, EN following a 100 us ramp | 1.05 to 1.60 V | 1.56 V (ss_cold, slow) | | | |
| wake | rising less falling supply trip of ARM | 20 mV | 50.7 mV (ss_cold, fast) | | | |
| disc | delay from INP crossing INN to OUT, 0.1 mV/ps ramp, fast | 400 ps | 382 ps (ss_hot, fast) | 0 errors | match | 1991 um2 |
| disc | delay from INP crossing INN to OUT, 0.1 mV/ps ramp, slow | 600 ps | 548 ps (ss_hot, slow) | | | |
| inject | charge at VCAL = 1 V against a kit MIM of CINJ's drawn size | -10 to 10 % | 6.86 % (ff_hot) | 0 errors | match | 1554 um2 |
| channel drawn whole | correct hit on 8 fC, whole channel extracted with its wires | 1 | 1 at every corner and mode | 0 errors | match | 26905 um2 |

Every open item, with its reason and best figure, is listed in
`signoff/pending`, which CI prints. Only a run whose last line is SIGNOFF PASS
is signed off. The whole run of the channel above ended in SIGNOFF OPEN, with
one open row, the one in signoff/pending: the discriminator's trip sits below
its third stage's balance, so the mean offset is +2.4 to +9.5 mV (row
offset_mean). A trip stage matched to the third stage's mirror centred it
within 2 mV but cost 70 to 120 ps of delay, both delay rows and the 6 fC hit,
so it was not kept (`doc/attempts/offset_mean_1.rst`). A wider mirror with an
equal-width NAND centred it within 1 mV and met both delay rows on the
discriminator's schematic, but still lost the 6 fC hit at ff_hot in slow
mode, where that pulse clears VTH by 1.5 mV (`doc/attempts/offset_mean_2.rst`). HIT no longer rises
during supply ramps of 100 us or 10 us with EN high (row startup_quiet): a
supply detector in the wake block holds ARM low until the supply reaches
1.13 to 1.56 V over the corners (`doc/notes/supply_detector.rst`). The
stretch row on the bias block's noise share is missed as well. In that run
both planted circuit faults were caught. The start-up device left out of the
bias block failed the start_up row, and Rf drawn at half its length in the
TIA's schematic and layout failed the tia_transimpedance row, whose fitted
transimpedance comes from the first step of the channel model alone (bench
`front`). In the blocks' own runs, the same start-up fault fails the bias
block's tail_unit_current row, a via left out of the follower's layout fails
LVS, and so does a via left out of the inject block's hold resistor.

The channel model (`lla/model.py`) predicts the jitter, time walk and HIT's
width from 2 to 40 fC that CI does not simulate, and gives the walk
correction from its own widths. Its larger error in slow mode comes from the
transistors' FOUT peak, which grows during the pulse by more than any linear
model of their AC response gives (`doc/notes/model_fit.rst`). `make
model-sweep` writes its tables at every corner and mode to
`doc/model_sweep.rst`, with the model's residual walk beside the walk
bench's.

## 2. Running it

The channel at the typical corner, every bench, with its figures:

    make typical

`signoff sim` holds every row at tt alone and reads no pending list, so this
ends in a make error while the open row offset_mean (section 1) is missed at
tt. Every other row is met there except the stretch row bias_noise_share,
which is missed at every corner and gates nothing. Each wake run takes about
two minutes of its 20-minute limit.

The unit tests and every sign-off configuration in `signoff/`, whole (this is
what CI runs):

    make test

The last run of `.ci/run` on a clean clone with 8 cores and an empty HOME,
at commit b56006b, took 27 min 9 s and passed: 180 unit tests, the channel
in SIGNOFF OPEN on offset_mean alone with both planted faults caught, and
bias, channel_drawn, disc, follower, inject, tia and wake in SIGNOFF PASS.
`make test` runs the unit tests and the other configurations beside the
channel's, whose rows took 22.7 min and its planted faults 3.7 min, and
prints their logs after it. A second clean-clone run at 82e92a4, whose
change from b56006b is documents and unit tests alone, passed in 30 min
36 s, its channel rows taking 25.3 min, so the same benches vary by about
10 % between runs on this machine and CI sits at its 30-minute aim. The largest benches are the offset search
(240 runs), the startup, powerdown, walk and ARM benches, and the planted
start-up fault, which reruns the startup bench at every corner
(`doc/notes/ci_time.rst`).

The longer runs below lie outside CI, and their results are recorded in this
file and in `doc/crossings.rst`.

| Target | Run |
|---|---|
| `make power-corners` | power and standby at every corner |
| `make offset-300` | offset on 300 seeded samples at the worst corner and mode of the 30-sample row |
| `make testpulse-20` | test pulse beside a sensor pulse at 20 fC, every corner and mode, for the datasheet's record |
| `make calibration` | the 11 fC arrival's spread over 30 mismatch samples, before and after the test-pulse offset is taken off (`signoff/calibration/`) |
| `make crossings` | each block's shortest bench and the walk bench at the crossings of the ranges |
| `make drawn-record` | jitter and walk of the channel drawn whole, every corner and mode, recorded in section 8 |
| `make model-sweep` | the channel model's jitter and walk from 2 to 40 fC at every corner and mode, beside the hit and jitter benches at 8, 11 and 40 fC, in `doc/model_sweep.rst` |
| `make plots` | the datasheet curves at tt |
| `make datasheet` | the electrical characteristics of `doc/datasheet.rst` from the last whole runs |
| `make layout-plots` | pictures of the drawn blocks and of the channel drawn whole |

## 3. Tools

The project needs the tools below. `.ci/run` installs what is missing from
Debian's packages and installs the Python packages of `requirements.txt` into
`build/venv`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner, checks DRC and LVS of the drawn blocks and holds each figure to the specification |
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics (`make`) |
| Magic | draws the six blocks from their scripts (`make layout`) |
| SKY130 PDK under `$PDK_ROOT` | device models and generators, standard cells for the bench drivers, xschem symbols |
| Python 3 with numpy, scipy, pytest, matplotlib | bench measurements, the channel model and its fits, their tests and the plots |
| Python with the klayout module (`$PYTHON_EXE`) | pictures of the layouts (`make layout-plots`) |

## 4. Ports

The channel cell (`netlist/channel.spice`) has the ports below, in this order.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | analog and digital supply |
| VSS | supply | 0 V | substrate and ground |
| IN | input | rests at one Vgs (about 0.8 V) | sensor pad, AC-coupled sensor |
| EN | input | 1.8 V CMOS | 1 runs the channel, 0 sleeps |
| SPEED | input | 1.8 V CMOS | 1 fast (TIA 1 mA), 0 slow (TIA 200 uA) |
| VTH | input | 0.1 to 0.5 V from a DAC | threshold, 20 mV above the FOUT baseline of the mode |
| CAL | input | 1.8 V CMOS | a rising edge gives a test pulse of CINJ times VCAL; low when unused |
| VCAL | input | 0 to 1.8 V from a DAC | test-pulse amplitude, 0.434 V for 11 fC and 1.58 V for 40 fC on 25.35 fF |
| HIT | output | 1.8 V CMOS | high while FOUT is above VTH and the channel is armed |

The FOUT baseline differs between the modes by about 43 mV at tt, so VTH must
be set for each mode. SPEED and VTH are changed with EN low: lower EN, change
SPEED and VTH, let VTH settle, then raise EN. A change with EN high is allowed
only if VTH for the new mode is written within 20 ns of the SPEED edge, so that
it has settled before SETTLE ends. The mode bench checks that case at the
deadline. The discriminator's own current follows SPEED through FAST, which
the wake block changes only after ARM has fallen, so HIT cannot see the step.
When EN falls, ARM falls at once and holds HIT low before any bias line is
parked. A pulse in flight at that moment may lose its hit or have it cut
short, and gives no second edge (powerdown bench).

A test pulse is given with EN high. Write VCAL, wait 6 us for the injection
node to settle on it (five return time constants at the slowest corner), and
raise CAL. The rising edge gives one hit. CAL may fall any time after 20 ns,
and the node then returns to VCAL over about a microsecond without a HIT
edge, at rest or with a sensor pulse in flight (testpulse bench). The next
test pulse should come 6 us after the fall. Where no test pulse is given,
CAL stays low and VCAL may rest at 0 V.

## 5. Power at every corner

Supply power is specified at tt. The power and standby benches were also run
at every corner (`make power-corners`, every block extracted), with the
results below. The target ends in a make error because the power rows, which
hold at tt, are judged at every corner that it runs. The discriminator runs
920 uA in fast mode and 400 uA in slow mode.

| Corner | Fast | Slow | Standby |
|---|---|---|---|
| tt, 1.80 V, 27 C | 3.80 mW | 1.34 mW | 0.0024 uA |
| ss_cold, 1.71 V, -20 C | 2.54 mW | 0.91 mW | 0.00039 uA |
| ss_hot, 1.71 V, 85 C | 3.46 mW | 1.24 mW | 0.0054 uA |
| ff_hot, 1.89 V, 85 C | 5.75 mW | 2.01 mW | 0.46 uA |

## 6. Offset and crossings

The offset rows hold 30 seeded samples a corner, each a trip-point search
of 11 operating points over a 60 mV window (`doc/notes/offset_search.rst`,
`doc/notes/ci_time.rst`). The sigma is 3.22 to 3.57 mV and the mean +2.4 to
+9.5 mV over the corners and modes. The discriminator's NAND trip sits below
its third stage's balance, so a channel fires that much below VTH and the
mean row stands in `signoff/pending`. The stretch row noise_crossings gives
Rice's rate of FOUT noise crossings at 3 mV over the baseline, the threshold
of a channel at the limits of the mean and sigma rows (20 mV less 2 mV less
three times 5 mV): 719 Hz at worst (ff_hot, fast). At each corner's own mean
and sigma the 3-sigma channel's threshold is lower, and the datasheet gives
its rate (section 4). The 300-sample run at ff_hot in fast mode
(`make offset-300`) was made before the swing clamp, the inject block and the
slow-mode change to the discriminator, gave a sigma of 3.67 mV and a mean of
+9.94 mV, and was not made again.

Each block's shortest bench was run at the crossings of the ranges
(`make crossings`, every block extracted) on the design of section 1. No
block stopped working there, both delay rows hold (346 and 489 ps at
ss_passive_low), and the TIA loop kept 45.6 degrees at ss transistors with
low passives in slow mode at -20 C. Two new failures stand in
`signoff/pending`: HIT rises once during the 10 us supply ramp at ff with
high passives in fast mode, at 1.117 V, and a 400 fC pulse gives two HIT
edges at ss with low passives in slow mode. `doc/crossings.rst` gives the
figures.

## 7. Curves

The curves below come from `make plots`, which runs the hit and jitter benches
at 8, 11 and 40 fC and the loop, model and wake benches at tt, with every
block extracted, and writes them to `doc/plots`. The first shows FOUT and HIT
for an 11 fC hit in both modes, on steps of 9.5 ps at most over the pulse. The second
gives jitter, time walk and the arrival corrected from HIT's width against
charge, as the channel model's lines and the transistor points of the
jitter, hit and walk benches. The third is the wake-up
from EN, the fourth the TIA loop gain with its phase margins, and the fifth
the FOUT noise density that the jitter figure integrates.

![11 fC hit at tt](doc/plots/hit.png)
![Jitter and walk against charge at tt](doc/plots/charge.png)
![Wake-up from EN at tt](doc/plots/wake.png)
![TIA loop gain at tt](doc/plots/loop.png)
![FOUT noise density at tt](doc/plots/noise.png)

## 8. Drawn blocks

Each block is drawn by one Magic script (`layout/`), which places the kit's own
device generators and wires them with plain paint and vias. The scripts share
one file of drawing procedures (`layout/draw.tcl`). `make layout` writes the
GDS to `build/layout`. Every port is labelled on metal in the top cell, and
each block has its substrate and well rings tied inside.

- tia: the input device has a dummy finger at each end and its own substrate
  ring, Rf is a straight res_high_po strip between two dummy strips, Cf is a
  MIM capacitor over Rf's FB end, and the PMOS loads sit in one n-well. The
  swing clamp, an nfet_01v8 from VDD to IN with its gate on OUT, sits beside
  Rf and Cf and holds IN up on charges of hundreds of fC
  (`doc/notes/large_charge.rst`).
- follower: one p+ ring round the cell, and a dummy finger at each end of the
  sink.
- bias: the PMOS row in an n-well ring and the NMOS row on the substrate ring,
  the mirrors and resistors as unit arrays with dummies at both ends, and the
  start-up devices apart at the left (`doc/notes/bias_layout.rst`).
- wake: the logic in a PMOS and an NMOS row, with the res_high_po strips and
  MIM capacitors of its three RC delays and the supply detector's divider
  resistor beside them
  (`doc/notes/wake_layout.rst`).
- disc: the input pair as a common-centroid array (ABBA) with dummies at both
  ends, the loads interdigitated between dummy strips, and each stage's base
  and fast-mode tails in one row (`doc/notes/disc_layout.rst`).
- inject: CINJ as a 3.4 um square MIM with its top plate on IN, the hold
  capacitor over the 41 strips of the hold resistor, and the pull-down and
  CAL buffer beside them (`doc/notes/inject.rst`).

The table gives the size of each block as signoff extracted it.

| Block | Area | Wiring capacitance |
|---|---|---|
| tia | 653 um2 | 132 fF |
| follower | 490 um2 | 64 fF |
| bias | 3730 um2 | 422 fF |
| wake | 3668 um2 | 377 fF |
| disc | 1991 um2 | 358 fF |
| inject | 1554 um2 | 96 fF |

![TIA layout](doc/plots/tia_layout.png)
![Follower layout](doc/plots/follower_layout.png)
![Bias block layout](doc/plots/bias_layout.png)
![Wake block layout](doc/plots/wake_layout.png)
![Discriminator layout](doc/plots/disc_layout.png)
![Inject block layout](doc/plots/inject_layout.png)

### The channel drawn whole

`layout/channel.tcl` reads the six built blocks and joins them with plain
paint and vias (`doc/notes/channel_layout.rst`). The injector sits in the
lower left corner with the TIA above it, so that IN is one short line from
CINJ's top plate to the TIA's input and out to the left edge. The follower
and the discriminator stand beside the TIA at the heights of TOUT and FOUT,
the wake block lies under them with its control lines in a band above it, and
the bias block lies on top. The bias lines run between VSS tracks, and the
supplies are fourth-metal trunks at both side edges joined by fifth-metal
straps. Magic writes the GDS and a LEF with pins and obstructions
(`build/layout/channel.lef`), and `signoff/channel_drawn.toml` checks DRC,
LVS, the LEF and one row, a correct hit on 8 fC at every corner and mode with
the whole channel extracted, coupling between nets included. It ended in
SIGNOFF PASS.

The cell is 223.24 um wide and 120.52 um high (26,905 um2). The table gives
its ports, measured from its lower left corner.

| Port | Edge | Position | Metal |
|---|---|---|---|
| VDD | top and bottom | trunks at x 2.30 to 3.80 and 219.44 to 220.94 um | metal4 |
| VSS | top and bottom | trunks at x 0 to 1.50 and 221.74 to 223.24 um | metal4 |
| IN | left | y 37.51 um | metal3 |
| VCAL | left | y 3.91 um | metal3 |
| CAL | bottom | x 49.96 um | metal4 |
| EN | bottom | x 54.59 um | metal4 |
| SPEED | bottom | x 61.49 um | metal4 |
| VTH | top | x 118.61 um | metal4 |
| HIT | right | y 52.24 um | metal3 |

The whole extraction holds 1850 fF of wiring. No capacitor joins IN to HIT,
ARM, SLEEP, FAST, EN, SPEED or CAL. IN couples to the injection node by
1.89 fF, 0.47 fF of it from the channel's wires, and to TOUT by 1.94 fF,
nearly all inside the TIA.

The jitter and walk benches were run once on the whole extraction at every
corner and mode (`make drawn-record`, same design as the results of
section 1). The table gives them beside the same benches with the blocks
extracted one by one (the whole run of section 1). All eleven charges of the
walk train and all six large charges were hit once in every run.

| Corner, mode | Jitter at 11 fC, whole / blocks | Walk 8 to 40 fC, whole / blocks | Residual walk, whole / blocks | Resolution ratio, whole / blocks |
|---|---|---|---|---|
| tt, fast | 4.82 / 4.89 ps | 314 / 318 ps | 0.25 / 0.13 ps | 1.29 / 1.28 |
| tt, slow | 5.92 / 6.04 ps | 446 / 448 ps | 4.12 / 3.79 ps | 1.21 / 1.21 |
| ss_cold, fast | 4.22 / 4.28 ps | 353 / 357 ps | 0.47 / 0.49 ps | 1.30 / 1.30 |
| ss_cold, slow | 5.73 / 5.85 ps | 504 / 506 ps | 6.51 / 6.20 ps | 1.21 / 1.22 |
| ss_hot, fast | 4.91 / 4.98 ps | 337 / 341 ps | 0.08 / 0.16 ps | 1.28 / 1.28 |
| ss_hot, slow | 6.43 / 6.55 ps | 504 / 506 ps | 4.60 / 4.34 ps | 1.23 / 1.23 |
| ff_hot, fast | 6.03 / 6.17 ps | 273 / 275 ps | 0.18 / 0.04 ps | 1.26 / 1.25 |
| ff_hot, slow | 6.60 / 6.77 ps | 390 / 391 ps | 1.10 / 0.86 ps | 1.21 / 1.21 |

![Channel layout](doc/plots/channel_layout.png)

## 9. Layout of the project

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: wake, bias, tia, follower, disc, inject |
| `layout/` | Magic scripts of the drawn blocks (tia, follower, bias, wake, disc, inject), of the channel drawn whole from them (channel), and their shared drawing procedures (draw.tcl) |
| `netlist/channel.spice` | upper level |
| `benches/` | one ngspice deck a bench, and the shared fixture |
| `lla/` | measurements behind the bench figures (`lla.post`, `lla.wake`, `lla.testpulse`), the walk correction (`lla.walk_correction`), the channel model (`lla.model`, its fits and its bench `lla.model_bench`), the plots, the datasheet table and the layout pictures |
| `signoff/` | sign-off configurations of the channel and the drawn blocks, the locked rows and the pending list; `signoff/crossings/` and `signoff/calibration/` hold the crossings and the mismatch calibration, outside CI |
| `tests/` | unit tests of the measurements, written test cases and the planted faults |
| `doc/` | the datasheet, design review results, the crossings, the model sweep, notes on design failures, attempt records, and the plots |
