.. ==========================================================================
.. wake_layout.rst    Drawn wake block and its sign-off
.. ==========================================================================

Drawn wake block
================

1. Layout
---------

The wake block is drawn by ``layout/wake.tcl`` from the kit's generators, with
the devices and sizes of ``xschem/wake.sch``. The 28 PMOS stand in one row in
a single n-well, whose n+ ring lies under the VDD rail. The 34 NMOS stand in a
row along the bottom side of the p+ ring round the block, which carries the
VSS rail. Each PMOS is placed above the NMOS with the same gate net, in 35
slots 2.3 um apart. MN_KICK has a slot of its own, and one empty slot ties the
VDD and VSS tracks of the channel to the rails for the feedback pair of the
Schmitt detector. The supply detector and the LOW input of the ARM gate take
the last eight slots, and five of them hold an NMOS alone.

A channel of 14 metal3 tracks between the rows carries every net but the
rails. Each diffusion jogs out on metal1 to a column beside its device. A rail
net runs from there on metal1 to its rail, and any other net drops on metal2
to its track. Gates run on metal1 from the pad that faces the channel, and the
pad on the rail side is left unused. Nets of the PMOS row alone lie on the
upper tracks and nets of the NMOS row alone on the lower ones, because a PMOS
pin and an NMOS pin in one column reach the channel from opposite sides.

The resistors are res_high_po strips 0.35 um wide at a pitch of 0.83 um,
joined in series at alternate ends, so both ends of each resistor lie at the
bottom of the block. R_DET is placed first, beside the last slot, and its VDD
end reaches the rail through the VDD track. The table gives the strips of each
resistor.

=========  ======  ============  ==========
Resistor   Strips  Strip length  Length
=========  ======  ============  ==========
R_ST       2       10 um         20 um
R_SET      16      10 um         160 um
R_DLY      4       12.5 um       50 um
R_DET      32      13.75 um      440 um
=========  ======  ============  ==========

C_SET is placed beside the resistors, with C_DLY above C_ST beyond it. The top
plates reach their tracks on metal4, passing above and below C_SET for the
outer column. The bottom plates are joined on metal3 and taken down to the VSS
rail.

Every port is labelled in the top cell, as the table gives.

======  ======  ==================================================
Port    Layer   Place
======  ======  ==================================================
VDD     metal1  left end of the VDD rail, above the PMOS row
VSS     metal1  left end of the VSS rail, along the bottom edge
EN      metal3  its track, at the gates of MP_EN1 and MN_EN1
SPEED   metal3  its track, at the gates of MP_SP1 and MN_SP1
SLEEP   metal3  its track, at the drains of MP_SLP and MN_SLP
ARM     metal3  its track, at the drain of MN_AO
FAST    metal3  its track, at the drains of MP_F and MN_F
======  ======  ==================================================

2. Sign-off
-----------

``signoff run signoff/wake.toml -j 3`` ended in SIGNOFF PASS with the supply
detector drawn. DRC found no violation in the kit's KLayout deck or in Magic's
full rules, and LVS matched 69 devices and the 7 ports. The table gives the
size of the block as signoff extracted it.

===================  ===============================
Figure               Value
===================  ===============================
Area                 3667.7 um2 (166.1 by 22.1 um)
Wiring capacitance   377.3 fF
===================  ===============================

3. SETTLE length
----------------

The testbench (``benches/wake_settle.sp``) drives EN through a
sky130_fd_sc_hd__buf_2 and holds SPEED through another. SLEEP is loaded by
kit gates of about 100 fF, and ARM and FAST by kit gates of about 20 fF each.
The row ``settle_length`` takes the delay from EN to ARM at half the supply
and holds it between 70 and 200 ns. The lower limit lets a VTH written 20 ns
after a SPEED edge settle in five time constants of the DAC before ARM opens,
and the upper one is the 200 ns wake-up of the channel.

The table gives the figure at every corner in both modes, on the extracted
layout, beside the schematic with the same testbench.

=========  ===========  ===========  ===========
Corner     Layout,      Layout,      Schematic
           slow         fast
=========  ===========  ===========  ===========
tt         126.7 ns     126.7 ns     100.6 ns
ss_cold    158.8 ns     158.8 ns     125.9 ns
ss_hot     162.2 ns     162.2 ns     130.0 ns
ff_hot     98.8 ns      98.8 ns      77.9 ns
=========  ===========  ===========  ===========

SPEED is held in this testbench, so KICK stays low and the modes agree within
0.01 ns. A maximum step of 20 ps moved the tt figure from 127.120 to
127.096 ns, so the testbench carries no step grid.

The same testbench then ramps the supply from 0 V over 100 us and back,
with EN following it, and reads the supply at which ARM rises and falls. Rows
``supply_trip`` and ``supply_hysteresis`` hold the supply detector's trip
(doc/notes/supply_detector.rst).

The third PMOS in the ARM gate's pull-up (MP_AL) adds about 0.2 ns to the
schematic's figures. The detector's LOW falls 0.3 to 2.9 ns after EN rises
(schematic), long before SETTLE ends, so it does not set ARM's rise.

The drawn SETTLE is 26% longer than the schematic's at tt. The paragraph below
was written for the block before the supply detector was added. The strips are
extracted as res_high_po_0p35, whose model gives 108.5 ns where the generic
res_high_po of the schematic gives 100.4 ns (extracted netlist without its
wiring). The wiring adds the rest. RAMP carries 47.7 fF of extracted
capacitance, of which 23.3 fF lies between the plates of C_SET beside the
device itself. Magic gives the same 23.3 fF for a lone 16 by 16 um MIM
capacitor. The schematic's note of about 100 ns holds for the schematic alone.

4. Block without C_SET
----------------------

Before the supply detector was added, a copy of the project outside the
repository had C_SET taken out of the
schematic and of the layout (its ``place xc_set`` line). ``signoff run
signoff/wake.toml --only spec -j 2`` in that copy ended in SIGNOFF FAIL, with
the row missed at every corner and mode. The table gives its figures.

=========  ===========  ===========
Corner     Slow         Fast
=========  ===========  ===========
tt         14.2 ns      14.2 ns
ss_cold    16.6 ns      16.6 ns
ss_hot     17.7 ns      17.7 ns
ff_hot     12.3 ns      12.3 ns
=========  ===========  ===========
