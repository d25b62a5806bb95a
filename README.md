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
hit within about 175 ns of EN. Every block is drawn in Magic, and every
row below is judged with all five blocks extracted.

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
  IN o----+--------| tia  Rf 5k || Cf  |-->| follower |-->|     disc      |--> HIT
          |        +-------------------+   +----------+   +---------------+
        120 fF         TOUT ~ 0.8 V         FOUT ~ 0.2 V   INP = FOUT, INN = VTH
```

## 1. Results

The table below gives each row of `signoff/channel.toml` as the whole
`signoff run signoff/channel.toml` of 2026-12-21 printed it, at tt, ss_cold,
ss_hot and ff_hot in both modes. In that run all five blocks (wake, bias, tia,
follower, disc) are extracted from their layouts (capacitance only), and the
upper level adds its own wire estimates between blocks. The two model rows
compare the channel model, fitted to block simulations of the same run, with
that channel. The datasheet, `doc/datasheet.rst`, gives every row with its
typical figure as well.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Correct hit on 11 fC, tt | 1 | 1 | tt, slow | met |
| Correct hit on 11 fC, every corner | 1 | 1 | tt, slow | met |
| Fast-mode jitter at 11 fC | 30 ps | 5.85 ps | ff_hot, fast | met |
| Slow-mode jitter at 11 fC | 60 ps | 6.24 ps | ff_hot, slow | met |
| Fast-mode supply power | 5 mW | 3.82 mW | tt, fast | met |
| Slow-mode supply power | 1.5 mW | 1.47 mW | tt, slow | met |
| Standby current, EN low | 2 uA | 0.461 uA | ff_hot, fast | met |
| Wake-up, EN to a correct hit | 1000 ns | 175 ns | ss_cold, slow | met |
| Discriminator offset sigma, 30 samples | 5 mV | 3.42 mV | ff_hot, fast | met |
| TIA loop phase margin | 45 deg | 49.3 deg | ss_cold, slow, -20 | met |
| Start-up current ratio | 0.95 to 1.05 | 0.9999 | ss_cold, slow | met |
| Model against transistors, follower peak at 11 fC | 10 % | 4.54 % | ss_hot, slow | met (model) |
| Wake-up, stretch | 200 ns | 175 ns | ss_cold, slow | met |
| Follower peak linearity to 30 fC, stretch | 5 % | 3.57 % | ss_hot, slow | met |
| No false hit on a SPEED change (own) | 0 | 0 | tt, slow | met |
| Hit after a SPEED change (own) | 0 | 0 | tt, slow | met |
| Bias block share of FOUT noise power (own, stretch) | 10 % | 31.7 % | ff_hot, fast | missed |
| TIA transimpedance fitted by the model (own) | 3.75 to 6.25 kOhm | 4.15 kOhm | ff_hot, slow | met (model) |
| Correct hit on 8 fC (own) | 1 | 1 | tt, slow | met |
| Correct hit on 6 fC (own, stretch) | 1 | 1 | tt, slow | met |
| Correct hits on 8, 11, 20 and 40 fC in one run (own) | 4 | 4 | tt, slow | met |
| Discriminator delay at 11 fC, fast (own) | 400 ps | 383 ps | ss_cold, fast | met |
| Discriminator delay at 11 fC, slow (own) | 600 ps | 557 ps | ss_cold, slow | met |
| HIT width less FOUT time over VTH at 11 fC (own, stretch) | -1 to 1 ns | 0.875 ns | ss_hot, fast | met |
| Follower sink VDS less VDSAT (own) | 50 mV | 67.4 mV | ss_hot, slow | met |
| Shortest ARM pulse on a late SPEED edge (own) | 1 ns | 3.37 ns | ff_hot, slow | met |
| HIT pulses under 1 ns on a late SPEED edge (own) | 0 | 0 | tt, slow | met |
| HIT rises that answer no pulse, EN edges at rest and in flight (own) | 0 | 0 | tt, slow | met |
| HIT rises for a pulse in flight at an EN fall (own) | 1 | 1 | tt, slow | met |
| HIT high after EN falls with a pulse in flight (own) | 5 ns | 1.44 ns | ss_cold, fast | met |
| Correct hits in the powerdown bench, away from EN edges (own) | 2 | 2 | tt, slow | met |
| HIT rises for a pulse in flight at a SPEED edge (own) | 1 | 1 | tt, slow | met |
| Discriminator FAST edges while ARM is high (own) | 0 | 0 | tt, slow | met |
| HIT rises during a 100 us supply ramp with EN high (own) | 0 | 2 | ss_cold, fast | missed |

The walk bench gives the HIT arrival from 8 to 40 fC in one run. The walk
between those charges is 270 ps (ff_hot, fast) to 491 ps (ss_hot, slow). The offset samples of the 30-sample row
have a mean of +1.5 mV (ss_cold, slow) to +8.6 mV (ff_hot, fast) over the corners and modes (the mean is positive where HIT fires below
VTH).

The drawn blocks have configurations of their own, in which every figure comes
from the extracted layout. Each ended in SIGNOFF PASS, with the figures below.

| Block | Row | Limit | Worst figure | DRC | LVS | Area |
|---|---|---|---|---|---|---|
| tia | TOUT peak on 11 fC, kit-resistor bias, follower input as load | 38 mV | 46.4 mV (ff_hot, slow) | 0 errors | match | 653 um2 |
| follower | bandwidth from IN to OUT, discriminator input as load | 0.4 GHz | 0.578 GHz (ss_hot, slow) | 0 errors | match | 490 um2 |
| bias | discriminator tail unit current after a 2 us supply ramp | 5 to 20 uA | 7.69 uA (ss_cold, fast) | 0 errors | match | 3730 um2 |
| wake | SETTLE length from EN to ARM, next stages as load | 70 to 200 ns | 98.5 ns (ff_hot, slow) | 0 errors | match | 2579 um2 |
| disc | delay from INP crossing INN to OUT, 0.1 mV/ps ramp, fast | 400 ps | 382 ps (ss_hot, fast) | 0 errors | match | 1991 um2 |
| disc | delay from INP crossing INN to OUT, 0.1 mV/ps ramp, slow | 600 ps | 530 ps (ss_hot, slow) | 0 errors | match | 1991 um2 |

Every open item, with its reason and best figure, is listed in
`signoff/pending`, which CI prints. Only a run whose last line is SIGNOFF PASS
is signed off. The whole run of the channel above ended in SIGNOFF OPEN, with
one open row, the one in signoff/pending: HIT still rises once or twice during
a 100 us supply ramp with EN high, at a supply of 0.8 to 1.17 V where ARM is
already high and the discriminator's first stages have no headroom (row
startup_quiet, `doc/notes/supply_ramp.rst`). Three attempts inside the
discriminator are recorded in `doc/attempts/`, and a supply or headroom
detector in the wake block is the fix that remains. The stretch row on the
bias block's noise share is missed as well. In that run both planted circuit
faults were caught. The start-up device left out of the bias block failed the
start_up row, and Rf drawn at half its length in the TIA's schematic and
layout failed the tia_transimpedance row, whose fitted transimpedance comes
from the first step of the channel model alone (bench `front`). In the blocks'
own runs, the same start-up fault fails the bias block's tail_unit_current row
and a via left out of the follower's layout fails LVS.

The channel model (`lla/model.py`) predicts the jitter and time walk from 2 to
40 fC that CI does not simulate. Its larger error in slow mode comes from the
transistors' FOUT peak, which grows during the pulse by more than any linear
model of their AC response gives (`doc/notes/model_fit.rst`). `make model-sweep` writes its tables at every
corner and mode to `doc/model_sweep.rst`. That file was last generated on the
drawn core before the discriminator followed SPEED and was not generated
again for this design.

## 2. Running it

The channel at the typical corner, every bench, with its figures:

    make typical

`signoff sim` holds every row at tt alone and reads no pending list, so this
ends in a make error while the open row startup_quiet (section 1) is missed at
tt. Every other row is met there except the stretch row bias_noise_share,
which is missed at every corner and gates nothing.

The unit tests and every sign-off configuration in `signoff/`, whole (this is
what CI runs):

    make test

The last run of `.ci/run` on a clean clone with 8 cores and an empty HOME took
27 min 54 s and passed: 115 unit tests, the channel in SIGNOFF OPEN on
startup_quiet alone with both planted faults caught, and bias, disc, follower,
tia and wake in SIGNOFF PASS. The channel's configuration takes 24.5 min of
it. Two earlier runs on the same benches took 26 min 41 s (176 CPU-minutes)
and 28 min 26 s, so about 2 min of the 30-minute aim is left. Its largest benches are the offset search (240 runs), the
powerdown, wake, startup and arm benches, and the planted start-up fault,
which reruns the startup bench at every corner (`doc/notes/ci_time.rst`).

The longer runs below lie outside CI, and their results are recorded in this
file and in `doc/crossings.rst`.

| Target | Run |
|---|---|
| `make power-corners` | power and standby at every corner |
| `make offset-300` | offset on 300 seeded samples at the worst corner and mode of the 30-sample row |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make model-sweep` | the channel model's jitter and walk from 2 to 40 fC at every corner and mode, beside the hit and jitter benches at 8, 11 and 40 fC, in `doc/model_sweep.rst` |
| `make plots` | the datasheet curves at tt |
| `make datasheet` | the electrical characteristics of `doc/datasheet.rst` from the last whole runs |
| `make layout-plots` | pictures of the drawn blocks |

## 3. Tools

The project needs the tools below. `.ci/run` installs what is missing from
Debian's packages and installs the Python packages of `requirements.txt` into
`build/venv`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner, checks DRC and LVS of the drawn blocks and holds each figure to the specification |
| ngspice 45 | every simulation |
| xschem | netlists the leaf schematics (`make`) |
| Magic | draws the five blocks from their scripts (`make layout`) |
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

## 5. Power at every corner

Supply power is specified at tt. The power and standby benches were also run
at every corner (`make power-corners`, every block extracted), with the
results below. The discriminator runs 920 uA in fast mode and 480 uA in slow
mode.

| Corner | Fast | Slow | Standby |
|---|---|---|---|
| tt, 1.80 V, 27 C | 3.82 mW | 1.47 mW | 0.0024 uA |
| ss_cold, 1.71 V, -20 C | 2.55 mW | 1.00 mW | 0.00037 uA |
| ss_hot, 1.71 V, 85 C | 3.48 mW | 1.35 mW | 0.0054 uA |
| ff_hot, 1.89 V, 85 C | 5.77 mW | 2.22 mW | 0.46 uA |

## 6. Offset and crossings

The offset row holds 30 seeded samples a corner, each a trip-point search of
13 operating points (`doc/notes/offset_search.rst`). Its worst corner and
mode, ff_hot in fast mode, was run again on 300 seeded samples (`make offset-300
OFFSET_CORNER=... OFFSET_SPEED=...`, every block extracted, with the search
of 14 points that the bench had then), which gave a sigma of 3.67 mV (300
samples) against the 5 mV limit and a mean of
+9.94 mV. The offsets of those samples lie from -0.1 to 19.2 mV.

Each block's shortest bench was run at the crossings of the ranges
(`make crossings`) on the drawn core before the discriminator followed SPEED.
No block stopped working there, and the TIA loop kept 45.3 degrees at ss
transistors with low passives in slow mode at -20 C. Those runs were not made
again for this design. `doc/crossings.rst` gives their figures.

## 7. Curves

The curves below come from `make plots`, which runs the hit and jitter benches
at 8, 11 and 40 fC and the loop, model and wake benches at tt, with every
block extracted, and writes them to `doc/plots`. The first shows FOUT and HIT
for an 11 fC hit in both modes, on steps of 9.5 ps at most over the pulse. The second
gives jitter and time walk against charge, as the channel model's lines and
the transistor points of the jitter and hit benches. The third is the wake-up
from EN, the fourth the TIA loop gain with its phase margins, and the fifth
the FOUT noise density that the jitter figure integrates.

![11 fC hit at tt](doc/plots/hit.png)
![Jitter and walk against charge at tt](doc/plots/charge.png)
![Wake-up from EN at tt](doc/plots/wake.png)
![TIA loop gain at tt](doc/plots/loop.png)
![FOUT noise density at tt](doc/plots/noise.png)

## 8. Drawn blocks

Each block is drawn by one Magic script (`layout/`), which places the kit's own
device generators and wires them with plain paint and vias. `make layout`
writes the GDS to `build/layout`. Every port is labelled on metal in the top
cell, and each block has its substrate and well rings tied inside.

- tia: the input device has a dummy finger at each end and its own substrate
  ring, Rf is a straight res_high_po strip between two dummy strips, Cf is a
  MIM capacitor over Rf's FB end, and the PMOS loads sit in one n-well.
- follower: one p+ ring round the cell, and a dummy finger at each end of the
  sink.
- bias: the PMOS row in an n-well ring and the NMOS row on the substrate ring,
  the mirrors and resistors as unit arrays with dummies at both ends, and the
  start-up devices apart at the left (`doc/notes/bias_layout.rst`).
- wake: the logic in a PMOS and an NMOS row, with the res_high_po strips and
  MIM capacitors of its three RC delays beside them
  (`doc/notes/wake_layout.rst`).
- disc: the input pair as a common-centroid array (ABBA) with dummies at both
  ends, the loads interdigitated between dummy strips, and each stage's base
  and fast-mode tails in one row (`doc/notes/disc_layout.rst`).

The table gives the size of each block as signoff extracted it.

| Block | Area | Wiring capacitance |
|---|---|---|
| tia | 653 um2 | 128 fF |
| follower | 490 um2 | 64 fF |
| bias | 3730 um2 | 422 fF |
| wake | 2579 um2 | 268 fF |
| disc | 1991 um2 | 355 fF |

![TIA layout](doc/plots/tia_layout.png)
![Follower layout](doc/plots/follower_layout.png)
![Bias block layout](doc/plots/bias_layout.png)
![Wake block layout](doc/plots/wake_layout.png)
![Discriminator layout](doc/plots/disc_layout.png)

## 9. Layout of the project

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: wake, bias, tia, follower, disc |
| `layout/` | Magic scripts of the drawn blocks: tia, follower, bias, wake, disc |
| `netlist/channel.spice` | upper level, with the wire estimates between blocks |
| `benches/` | one ngspice deck a bench, and the shared fixture |
| `lla/` | measurements behind the bench figures (`lla.post`, `lla.wake`), the channel model (`lla.model`, its fits and its bench `lla.model_bench`), the plots, the datasheet table and the layout pictures |
| `signoff/` | sign-off configurations of the channel and the drawn blocks, the locked rows and the pending list; `signoff/crossings/` holds the crossings, outside CI |
| `tests/` | unit tests of the measurements, written test cases and the planted faults |
| `doc/` | the datasheet, design review results, the crossings, the model sweep, notes on design failures, attempt records, and the plots |
