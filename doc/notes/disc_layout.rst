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
Input-stage tails     MT and part of MTF with MSF, the   pfet 4/1 um                   none
                      rest of MTF above
====================  =================================  ============================  ==========

The 1 um load strips are painted as the generator draws its strips, since it
has no cell of that width. Each load's two halves share one centroid, and the
heads that carry XN and XP (or YN and YP) have a VSS head between them. The
base and fast-mode tails of a stage share one row (the input stage's row
holds its 9 base units and 3 of its 15 fast-mode units), and each drain switch
stands at the left end of its row, where FAST_B comes up from the local
inverter.

2. Third stage and output sizes
-------------------------------

The drawn wiring first cost 52 to 70 ps in fast mode and 87 to 126 ps in
slow mode, and the capacitance of Z, YN and MIR cost the most per
femtofarad. The third stage and the output devices were therefore resized
as listed below, while the input pair, the loads and the first two stages
are unchanged.

======  ===================  ===================
Device  Before               Now
======  ===================  ===================
M5, M6  pfet 8/0.15, nf=2    pfet 6/0.15, nf=2
M7, M8  nfet 4/0.3, nf=2     nfet 2/0.3, nf=2
MON     nfet 2/0.15          nfet 1/0.15
MT3     12 units, 120 uA     14 units, 140 uA
MT3F    12 units             10 units
======  ===================  ===================

The narrower mirror takes about half of its gate capacitance off MIR and of
its drain capacitance off Z, and it alone is worth about 30 ps in each mode.
The narrower M5 and M6 load YN and YP less, and the smaller MON loads HITB
less. Fast mode keeps 240 uA in the third stage, and slow mode gains 20 uA.
The ARM gate keeps MGN1 and MGN2 at 4 um, because MGN1 at 2 or 6 um gave a
longer delay.

3. Sign-off
-----------

``signoff run signoff/disc.toml -j 2`` ends in SIGNOFF PASS, with the
results below.

=========================  ==========================================
Check                      Result
=========================  ==========================================
DRC                        0 errors (KLayout deck and Magic full rules)
LVS                        match, 37 devices and 8 ports
Area                       1991 um2 (39.3 by 50.6 um)
Wiring capacitance         355 fF
=========================  ==========================================

The rows read the delay from INP crossing INN to OUT rising, for INP ramped
at 0.1 mV/ps from 20 mV below INN to 30 mV above it
(``benches/disc_delay.sp``). VBP comes from a diode of two tail units fed
by a res_high_po. The extracted layout gives the figures below.

=========  ===============  ===============
Corner     Fast             Slow
=========  ===============  ===============
tt         307.6 ps         430.5 ps
ss_cold    379.2 ps         516.6 ps
ss_hot     382.2 ps         530.1 ps
ff_hot     226.7 ps         352.6 ps
=========  ===============  ===============

The extracted wiring capacitance of the high-impedance nets is given below,
with the delay that each net's capacitors add at ss_hot in fast mode, found
by removing them from the netlist extracted in that run.

======  ==========  ==================  ================
Net     Wiring      Largest share       Delay at ss_hot
======  ==========  ==================  ================
XN      9.74 fF     3.57 fF to TAIL     16.2 ps
XP      8.74 fF     3.39 fF to TAIL     10.6 ps
YN      4.02 fF     1.05 fF to VSS      16.8 ps
YP      3.47 fF     0.95 fF to VSS      11.9 ps
MIR     2.42 fF     0.77 fF to VSS      5.8 ps
Z       2.11 fF     0.51 fF to VDD      24.1 ps
HITB    2.35 fF     0.77 fF to VDD      12.1 ps
OUT     1.92 fF     1.08 fF to VDD      3.2 ps
======  ==========  ==================  ================

Much of this capacitance lies inside the devices. One drain column of the
input pair, with its contact and no wire, extracts 0.77 fF, 0.48 fF of it to
the source columns beside it, so each of XN and XP carries about 4.6 fF
before any wiring. Z's couplings to YN, MIR and HITB still cost the most
per femtofarad, because those nets move against Z during a hit.

4. Dead third-stage tail
------------------------

MT3's gate was tied to VDD in the schematic and in the layout of a copy of
the worktree outside the repository, which was rebuilt with ``make netlists
layout``. This copy had the earlier sizes (MT3 and MT3F of 12 fingers each,
M5 and M6 of 8 um, M7 and M8 of 4 um). There ``signoff sim signoff/disc.toml disc_delay -j 2`` gave the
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

5. In the channel
-----------------

``signoff/channel.toml`` simulates the extracted discriminator, with the
TIA and the follower extracted as well. ``signoff sim signoff/channel.toml
hit --corner ss_cold,ss_hot`` gives a correct hit on 11 fC in both modes,
with the discriminator delays below.

=========  ===============  ===============
Corner     Fast             Slow
=========  ===============  ===============
ss_cold    383.1 ps         556.9 ps
ss_hot     375.9 ps         553.1 ps
=========  ===============  ===============

Before the resizing, the same bench gave about 420 ps in fast mode and 618
to 623 ps in slow mode, and the 6 fC stretch hit was missed in slow mode at
ss_cold. It is now hit at both corners in both modes.

The offset and power rows of the channel were run on the same layout. The
offset sigma over 30 mismatch samples is given below.

=========  ===============  ===============
Corner     Fast             Slow
=========  ===============  ===============
ff_hot     3.42 mV          3.17 mV
ss_hot     3.17 mV          3.04 mV
=========  ===============  ===============

Before the resizing the sigma at ff_hot was about 3.7 mV in fast mode and
3.1 mV in slow mode, so the narrower mirror has not raised it. The channel
power at tt is 1.473 mW in slow mode (1.436 mW before, with a limit of
1.5 mW) and 3.817 mW in fast mode. The two added base units of the third
stage take most of the slow mode's remaining supply current.
