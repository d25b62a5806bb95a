.. ==========================================================================
.. disc_layout.rst    Drawn discriminator and its delay rows
.. ==========================================================================

Drawn discriminator
===================

1. Floorplan
------------

The discriminator is drawn by ``layout/disc.tcl`` from the kit's generated
devices, with plain paint and vias. Every PMOS device stands in one n-well,
closed by an n+ ring to VDD. The signal row (input pair, second and third
stages, the gate's PMOS and the output PMOS) lies along the lower edge of the
n-well, and the four tail rows lie above it. The loads, the mirror, the gate's
and the output's NMOS and the load switches lie below the n-well. A p+ ring
to VSS runs round the whole cell, and a p+ strip under the third stage's NMOS
ties their sources. The lower side of the n-well ring carries local
interconnect alone, so that the signal nets cross it on first and second
metal and the NMOS sit 1.2 um below the PMOS gate pads. A second n+ tap runs
across the tail rows, because their middle fingers are more than 15 um from
the ring. Every port is labelled on metal in the top cell.

The input pair is one generated device of 24 fingers in two-finger units,
ordered ABBAABBAABBA, where A is M1 and B is M2. The units share their source
columns, and both devices have their centroid at the middle of the array. A
single-finger dummy stands at each end, with its gate, source and drain on
VDD. INP runs on first-metal bars and INN on second-metal bars, above and
below the array.

The second and third stages have one diffusion per device. Each device's
gate pads are joined round its left end, so that its drain leaves downwards
and reaches the next stage on a second-metal lane under the row without
crossing its own gate. XP enters M3 at band height and XN passes over M3 to
M4. YN and YP run on two lanes to M5 and M6, and MIR crosses YN's lane on
third metal. The generator's column metal is left off the signal devices,
which get one contact on each column at its band. With the column metal, XN
had 8.1 fF to TAIL, against 3.6 fF without it.

The loads and the tails are arrays as listed below. A dummy has both ends,
or its gate, source and drain, on one rail, so LVS drops it.

====================  =================================  ============================  ==========
Array                 Members, left to right             Unit                          Dummies on
====================  =================================  ============================  ==========
Input pair            M1, M2 in ABBAABBAABBA             pfet 4/0.25 um, two fingers   VDD
First-stage loads     R1A, R2B, R2A, R1B                 res_high_po, 1 by 5.25 um     VSS
Second-stage loads    R3A, R4B, R4A, R3B                 res_high_po, 0.35 by 4.35 um  VSS
Second-stage tails    MT2, MT2F, with MS2F at the left   pfet 4/1 um                   none
Third-stage tails     MT3, MT3F, with MS3F at the left   pfet 4/1 um                   none
Input-stage tails     MT with MSF, and MTF above         pfet 4/1 um                   none
====================  =================================  ============================  ==========

The 1 um load strips are painted as the generator draws its strips, since it
has no cell of that width. Each load's two halves share one centroid, and the
heads that carry XN and XP (or YN and YP) have a VSS head between them. The
base and fast-mode tails of a stage share one row, and each drain switch
stands at the left end of its row, where FAST_B comes up from the local
inverter.

2. Sign-off
-----------

``signoff run signoff/disc.toml -j 2`` ended in SIGNOFF FAIL, because both
delay rows are missed at ss_cold and ss_hot. The drawn checks passed, with
the results below.

=========================  ==========================================
Check                      Result
=========================  ==========================================
DRC                        0 errors (KLayout deck and Magic full rules)
LVS                        match, 37 devices and 8 ports
Area                       1991 um2 (39.3 by 50.6 um)
Wiring capacitance         357 fF
=========================  ==========================================

The rows read the delay from INP crossing INN to OUT rising, for INP ramped
at 0.1 mV/ps from 20 mV below INN to 30 mV above it
(``benches/disc_delay.sp``). VBP comes from a diode of two tail units fed
by a res_high_po, which sets the base tails to 248, 100 and 80 uA at tt in
an operating point of the schematic. The table gives the figures of the
extracted layout beside those of the schematic.

=========  ===============  ===============  ===============  ===============
Corner     Fast, layout     Fast, schematic  Slow, layout     Slow, schematic
=========  ===============  ===============  ===============  ===============
tt         347.3 ps         289.0 ps         523.0 ps         421.2 ps
ss_cold    417.4 ps         350.1 ps         629.5 ps         506.5 ps
ss_hot     429.9 ps         359.4 ps         646.5 ps         520.4 ps
ff_hot     280.1 ps         228.4 ps         440.5 ps         353.5 ps
=========  ===============  ===============  ===============  ===============

The layout adds 52 to 70 ps in fast mode and 87 to 126 ps in slow mode. The
schematic no longer carries the 2 fF wire estimates on XN, XP, YN, YP, MIR
and Z. With them, the same bench gives 379 ps and 558 ps at ss_cold.

The extracted wiring capacitance of the high-impedance nets is given below,
with the delay that each net's capacitors add at ss_cold in fast mode, found
by removing them from the extracted netlist.

======  ==========  ==================  ================
Net     Wiring      Largest share       Delay at ss_cold
======  ==========  ==================  ================
XN      9.75 fF     3.57 fF to TAIL     16.4 ps
XP      8.74 fF     3.39 fF to TAIL     10.3 ps
YN      4.18 fF     1.06 fF to VSS      17.1 ps
YP      3.65 fF     0.94 fF to VSS      11.9 ps
MIR     2.78 fF     0.90 fF to VSS      5.5 ps
Z       2.38 fF     0.57 fF to TAIL3    24.3 ps
HITB    2.38 fF     0.77 fF to VDD      10.5 ps
OUT     2.21 fF     1.08 fF to VDD      3.4 ps
======  ==========  ==================  ================

Much of this capacitance lies inside the devices. One drain column of the
input pair, with its contact and no wire, extracts 0.77 fF, 0.48 fF of it to
the source columns beside it, so each of XN and XP carries about 4.6 fF
before any wiring. A drain column of the second or third stage carries about
0.8 fF. Adding only these device capacitances and short wires to the
schematic as capacitors to VSS (5.5 fF on XN and XP, 1.2 to 1.5 fF on the
other nets) gives 394 ps and 576 ps at ss_hot. The rows therefore leave
almost no room for the wiring and the couplings between the stages, of which
Z's couplings to YN, MIR and HITB cost the most per femtofarad.

3. Dead third-stage tail
------------------------

MT3's gate was tied to VDD in the schematic and in the layout of a copy of
the worktree outside the repository, which was rebuilt with ``make netlists
layout``. There ``signoff sim signoff/disc.toml disc_delay -j 2`` gave the
figures below.

=========  ===============  ==================
Corner     Fast             Slow
=========  ===============  ==================
tt         376.9 ps         no OUT edge
ss_cold    451.5 ps         no OUT edge
ss_hot     465.6 ps         no OUT edge
ff_hot     312.5 ps         no OUT edge
=========  ===============  ==================

In slow mode the third stage has no current, OUT never rises and the slow row
fails at every corner. In fast mode MT3F's units still feed the third stage,
and the delay is 30 to 36 ps longer than that of the intact layout, so the
fast row alone would not catch the fault at tt and ff_hot.

4. In the channel
-----------------

``signoff/channel.toml`` now simulates the extracted discriminator, with the
TIA and the follower extracted as before. The hit bench at ss_cold gave a
correct hit on 11 fC in both modes, with a discriminator delay of 419.9 ps in
fast mode and 667.0 ps in slow mode. The schematic with its wire estimates
gave about 361 ps and 571 ps there. At the same corner the 6 fC stretch hit
is missed in slow mode.
