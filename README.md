# LLA timing channel

This IP is one timing channel of a pixel readout chip for 4D tracking with thin
AC-LGAD sensors, in SKY130 with 1.8 V devices only. It takes the current of one
sensor pad and gives a leading-edge hit (HIT) whose rising edge marks the
arrival time. A shunt-feedback TIA with a 5 kOhm res_high_po feedback resistor
drives an nfet_01v8_lvt source follower and a continuous-time discriminator. A
constant-gm reference biases every stage, SPEED trades power for timing, and EN
power-pulses the channel between beam spills. In sleep every bias line is
parked at the rail that turns its devices off, so the channel draws leakage
alone, and it gives a correct hit within about 150 ns of EN.

```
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
```

## 1. Results

The table below gives each row of `signoff/channel.toml` as the whole
`signoff run signoff/channel.toml` of 2026-12-21 printed it, at tt, ss_cold,
ss_hot and ff_hot in both modes. In that run the TIA and the follower are
extracted from their layouts (capacitance only), and the wake, bias and
discriminator blocks are their schematics with junction areas and estimated
wire loads, so every transistor figure below has that mixed source. The two
model rows compare the channel model, fitted to block simulations of the same
run, with that channel. The datasheet, `doc/datasheet.rst`, gives every row
with its typical figure as well.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Correct hit on 11 fC, tt | 1 | 1 | both modes | met |
| Correct hit on 11 fC, every corner | 1 | 1 | every corner, both modes | met |
| Fast-mode jitter at 11 fC | 30 ps | 6.21 ps | ff_hot | met |
| Slow-mode jitter at 11 fC | 60 ps | 6.58 ps | ff_hot | met |
| Fast-mode supply power | 5 mW | 3.02 mW | tt | met |
| Slow-mode supply power | 1.5 mW | 1.37 mW | tt | met |
| Standby current, EN low | 2 uA | 0.29 uA | ff_hot, fast | met |
| Wake-up, EN to a correct hit | 1000 ns | 150 ns | ss_hot, slow | met |
| Discriminator offset sigma, 30 samples | 5 mV | 3.57 mV | ss_hot, slow | met |
| TIA loop phase margin | 45 deg | 50.7 deg | ss_cold, slow, -20 C | met |
| Start-up current ratio | 0.95 to 1.05 | 0.9998 | tt, fast | met |
| Model against transistors, follower peak at 11 fC | 10 % | 4.19 % | ss_hot, slow | met (model) |
| Wake-up, stretch | 200 ns | 150 ns | ss_hot, slow | met |
| Follower peak linearity to 30 fC, stretch | 5 % | 2.89 % | ss_hot, slow | met |
| No false hit on a SPEED change (own) | 0 | 0 | every corner | met |
| Hit after a SPEED change (own) | 0 missed | 0 | every corner | met |
| Bias block share of FOUT noise power (own, stretch) | 10 % | 34.6 % | ff_hot, fast | missed |
| TIA transimpedance fitted by the model (own) | 3.75 to 6.25 kOhm | 4.16 kOhm | ff_hot, slow | met (model) |
| Correct hit on 8 fC (own) | 1 | 1 | every corner, both modes | met |
| Correct hit on 6 fC (own, stretch) | 1 | 1 | every corner, both modes | met |
| Correct hits on 8, 11, 20 and 40 fC in one run (own) | 4 | 4 | every corner, both modes | met |
| Discriminator delay at 11 fC, fast (own) | 400 ps | 550 ps | ss_cold | missed; out of reach, three attempts recorded |
| Discriminator delay at 11 fC, slow (own) | 600 ps | 588 ps | ss_cold | met |
| HIT width less FOUT time over VTH at 11 fC (own, stretch) | -1 to 1 ns | 0.26 ns | ss_hot, fast | met |
| Follower sink VDS less VDSAT (own) | 50 mV | 69.1 mV | ss_hot, slow | met |
| Shortest ARM pulse on a late SPEED edge (own) | 1 ns | 2.59 ns | ff_hot, slow | met |
| HIT pulses under 1 ns on a late SPEED edge (own) | 0 | 0 | every corner | met |

The walk bench gives the HIT arrival from 8 to 40 fC in one run. The walk
between those charges is 318 ps (ff_hot, fast) to 479 ps (ss_cold, slow).

The drawn blocks have configurations of their own, in which every figure comes
from the extracted layout. Each ended in SIGNOFF PASS, with the figures below.

| Block | Row | Limit | Worst figure | DRC | LVS | Area |
|---|---|---|---|---|---|---|
| tia | TOUT peak on 11 fC, follower input as load | 38 mV | 45.8 mV (ff_hot, slow) | 0 errors | match | 653 um2 |
| follower | gain from IN to OUT at 1 kHz, discriminator input as load | 0.75 | 0.835 (ss_cold, slow) | 0 errors | match | 490 um2 |
| bias | discriminator tail unit current after a 2 us supply ramp, every line loaded | 5 to 20 uA | 7.69 uA (ss_cold) | 0 errors | match | 3730 um2 |
| wake | SETTLE length from EN to ARM, next stages as load | 70 to 200 ns | 98.5 ns (ff_hot), 162.3 ns (ss_hot) | 0 errors | match | 2580 um2 |

Every open item, with its reason and best figure, is listed in
`signoff/pending`, which CI prints. Only a run whose last line is SIGNOFF PASS
is signed off. The whole run of the channel ended in SIGNOFF OPEN, because the
fast-mode discriminator delay is over the project's own 400 ps budget. That
row is listed as pending and carries the records of three design attempts
(`doc/attempts/`), which show it out of reach within the slow-mode power
budget; the specification's jitter rows that it serves are met with a margin
of four or more. The planted faults were caught: the start-up device left out
of the bias block fails the start_up row and the drawn block's own
tail_unit_current row, Rf drawn at half its length in the
TIA's schematic and layout moves the model's fitted transimpedance to 2.2 to
3.0 kOhm and fails the tia_transimpedance row, and a via left out of the
follower's layout fails LVS.

The channel model (`lla/model.py`) predicts the jitter and time walk from 2 to
40 fC that CI does not simulate. `make model-sweep` writes its tables at every
corner and mode, beside the transistor points at 8, 11 and 40 fC, to
`doc/model_sweep.rst`. Its FOUT peak at 11 fC is within 0.04 to 0.80% of the
transistors in fast mode and 2.0 to 4.2% in slow mode, where the transistors'
peak grows during the pulse by more than any linear model of their AC response
gives (`doc/notes/model_fit.rst`).

## 2. Running it

The channel at the typical corner, every bench, with its figures:

    make typical

The unit tests and every sign-off configuration in `signoff/`, whole (this is
what CI runs):

    make test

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
| Magic | draws the TIA, the follower and the bias block from their scripts (`make layout`) |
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
deadline.

## 5. Power at every corner

Supply power is specified at tt. The power and standby benches were also run
at every corner (`make power-corners`, TIA and follower extracted), with the
results below.

| Corner | Fast | Slow | Standby |
|---|---|---|---|
| tt, 1.80 V, 27 C | 3.02 mW | 1.37 mW | 0.002 uA |
| ss_cold, 1.71 V, -20 C | 2.08 mW | 0.95 mW | 0.0002 uA |
| ss_hot, 1.71 V, 85 C | 2.90 mW | 1.28 mW | 0.005 uA |
| ff_hot, 1.89 V, 85 C | 4.51 mW | 2.03 mW | 0.29 uA |

## 6. Offset and crossings

The offset row holds 30 seeded samples a corner. Its worst corner and mode,
ss_hot in slow mode, was run again on 300 seeded samples (`make offset-300`,
TIA and follower extracted), which gave a sigma of 3.66 mV against the 5 mV
limit. The offsets of those samples lie from -11.7 to 10.8 mV.

Each block's shortest bench was also run at the crossings of the ranges
(`make crossings`). No block stops working there. The TIA loop keeps 45.3
degrees at ss transistors with low passives in slow mode at -20 C. At that
crossing the 6 fC stretch hit is missed, and the fast-mode discriminator delay
is over its budget there as at the slow sign-off corners. `doc/crossings.rst`
gives the figures.

## 7. Curves

The curves below come from `make plots`, which runs the hit and jitter benches
at 8, 11 and 40 fC and the loop, model and wake benches at tt, with the TIA and
the follower extracted, and writes them to `doc/plots`. The first shows FOUT
and HIT for an 11 fC hit in both modes, on 10 ps steps over the pulse. The
second gives jitter and time walk against charge, as the channel model's lines
and the transistor points of the jitter and hit benches. The third is the
wake-up from EN, the fourth the TIA loop gain with its phase margins, and the
fifth the FOUT noise density that the jitter figure integrates.

![11 fC hit at tt](doc/plots/hit.png)
![Jitter and walk against charge at tt](doc/plots/charge.png)
![Wake-up from EN at tt](doc/plots/wake.png)
![TIA loop gain at tt](doc/plots/loop.png)
![FOUT noise density at tt](doc/plots/noise.png)

## 8. Drawn blocks

The TIA, the follower and the bias block are drawn by one Magic script each
(`layout/`), which places the kit's own device generators and wires them with
plain paint and vias. `make layout` writes the GDS to `build/layout`. The
TIA's input device has a dummy finger at each end and its own substrate ring,
Rf is a straight res_high_po strip between two dummy strips, Cf is a MIM
capacitor over Rf's FB end, and the PMOS loads sit in one n-well with an n+
ring to VDD and a p+ ring outside it. The follower has one p+ ring round the cell, and the sink has
a dummy finger at each end. The bias block has its PMOS row in an n-well ring
to VDD and its NMOS row on the substrate ring, with the start-up devices apart
at the left, its mirrors and resistors as unit arrays with dummies at both ends,
and metal3 tracks between the rows (`doc/notes/bias_layout.rst`). Every port is
labelled on metal in the top cell.

The table gives the size of each block as signoff extracted it.

| Block | Area | Wiring capacitance |
|---|---|---|
| tia | 653 um2 | 128 fF |
| follower | 490 um2 | 64.3 fF |
| bias | 3730 um2 | 422 fF |

![TIA layout](doc/plots/tia_layout.png)
![Follower layout](doc/plots/follower_layout.png)
![Bias block layout](doc/plots/bias_layout.png)
| wake | 2580 um2 | 268 fF |
![Wake block layout](doc/plots/wake_layout.png)

## 9. Layout of the project

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: wake, bias, tia, follower, disc |
| `layout/` | Magic scripts of the drawn blocks: tia, follower, bias |
| `netlist/channel.spice` | upper level, with the wire estimates between blocks |
| `benches/` | one ngspice deck a bench, and the shared fixture |
| `lla/` | measurements behind the bench figures (`lla.post`, `lla.wake`), the channel model (`lla.model`, its fits and its bench `lla.model_bench`), the plots, the datasheet table and the layout pictures |
| `signoff/` | sign-off configurations of the channel and the drawn blocks, the locked rows and the pending list; `signoff/crossings/` holds the crossings, outside CI |
| `tests/` | unit tests of the measurements, written test cases and the planted faults |
| `doc/` | the datasheet, design review results, the crossings, the model sweep, notes on design failures, and the plots |
