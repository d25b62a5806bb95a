.. ==========================================================================
.. bias_layout.rst    Drawn bias block and its start-up row
.. ==========================================================================

Drawn bias block
================

1. Floorplan
------------

The bias block is drawn by ``layout/bias.tcl`` from the kit's generated
devices, with plain paint and vias. The PMOS devices stand in one row at the
top, inside an n-well ring whose n+ taps carry VDD, and the VDD rail runs on
metal2 over the ring's upper side. The NMOS devices stand in one row at the
bottom, on the lower side of the substrate ring (p+ taps to VSS), which carries
the VSS rail on metal2. The start-up devices MS1 to MS5 are placed at the left
end of both rows, 4 um away from the control logic, and the core and the line
mirrors lie further right. The resistors stand at the right, outside the
n-well.

Every device is one generated cell on its own diffusion with the schematic's
fingers, so no schematic device had to be split for LVS. A diffusion column
goes either to its rail or, through a metal2 stub, to the metal3 track of its
net. The PMOS row and the upper resistor ends reach only the upper tracks, and
the NMOS row and the lower ends only the lower ones, so no two stubs can meet.
The 16 nets that need both halves are joined by metal2 connectors at the left
edge, where the ports are labelled on metal3.

The mirrors and resistors are unit arrays with a dummy at each end, as listed
below. A dummy has its gate, source and drain on one rail, so LVS drops it.

==================  ===============================  ===========================  ==============
Array               Members, left to right           Unit                         Dummies on
==================  ===============================  ===========================  ==============
PMOS mirror         MN2, MN1, MC1, MC2, MK1          pfet 4/0.5 um                VDD
NMOS mirror         MT2, MP4, MC4, MC3, MP5          nfet 4/0.5 um                VSS
VBP diode           MP1                              pfet 4/1 um                  VDD
VBN line            MN4, MN5                         nfet 4/1 um                  VSS
Filter resistors    RF1 (four units in series), RF4  res_high_po, 0.35 by 22 um   VSS
Core resistors      RC1, RK1                         res_high_po, 1 um wide       VSS
==================  ===============================  ===========================  ==============

RC1 and RK1 are painted strips, since the kit's generator has no 1 um
res_high_po cell. RC1 is one straight 32 um strip, because a split in two adds
3.5 % to its value from the extra contact head and would lower the reference
current by about 7 %.

nmirror runs between VCAS and VBN on the upper tracks and between vcas_r and
core_r on the lower ones, all of which stay low while the supply ramps. In the
first track order nmirror lay beside kick on both halves and near SPEED and
fast. That coupling, about 14 fF in all, raised nmirror enough on a 2 us ramp
to start a core without MS5 at ss_cold, so the planted fault was not caught.
The present order also keeps the SPEED logic away from the reference core.

2. Sign-off
-----------

``signoff run signoff/bias.toml -j 2`` ended in SIGNOFF PASS with the results
below.

=========================  ==========================================
Check                      Result
=========================  ==========================================
DRC                        0 errors (KLayout deck and Magic full rules)
LVS                        match, 47 devices and 9 ports
Area                       3730 um2 (96.3 by 38.8 um)
Wiring capacitance         422 fF
Planted fault              caught at ss_cold
=========================  ==========================================

The row reads the current of one discriminator tail unit (pfet 4/1 um on VBP)
1.5 to 2 us after a 2 us supply ramp from 0 V with SLEEP low, with every line
loaded by its next stage (``benches/bias_start.sp``). Its limits are 5 to
20 uA. The table gives the figures of the extracted layout.

=========  ==========  ==========
Corner     Slow        Fast
=========  ==========  ==========
tt         10.56 uA    10.56 uA
ss_cold    7.69 uA     7.69 uA
ss_hot     10.26 uA    10.26 uA
ff_hot     14.96 uA    14.96 uA
=========  ==========  ==========

The schematic gives 8.00 to 14.72 uA. Most of the difference is MC4, whose
nf=4 instance ngspice runs at about 2 % more current than the four
single-finger devices that the extraction gives (at ss_cold, V(core_r) is
49.3 mV on the schematic and 48.3 mV with its MC4 alone split into fingers).
RF1 as four units is 3.3 % above one 88 um strip at tt (91.4 kOhm against
88.5 kOhm), and the VBP_TIA filter pole moves down by as much. The extracted
wiring on each bias line is 17 to 43 fF, where the schematic carried 20 fF
estimates.

3. Start-up device left out
---------------------------

``tests/faults/startup_device_removed.patch`` leaves MS5 out of the schematic
and of the layout. It was applied to a copy of the worktree, which was rebuilt
with ``make netlists layout``. There ``signoff sim signoff/bias.toml bias_start
--corner ss_cold -j 2`` gave the figures below, and the row failed.

=======  ======================
Mode     Tail unit current
=======  ======================
slow     -3.9 pA (-3.86e-6 uA)
fast     -4.5 pA (-4.46e-6 uA)
=======  ======================

At tt, ss_hot and ff_hot a core without MS5 still starts from leakage within
the bench, on the schematic as on the layout, so ss_cold is the corner that
catches the fault. The configuration plants the patch in every whole run. The
dead state does not last. With ramps of 1 to 10 us the core without MS5 stays
off at ss_cold, but with a 30 us ramp leakage has started it (0.9 to 4.5 uA at
the end). The row therefore tells whether the reference has started within
2 us of the end of the ramp.

4. In the channel
-----------------

``signoff/channel.toml`` simulates the extracted bias block, with the TIA and
the follower extracted as before. The hit bench at tt and the startup bench at
ss_cold gave the figures below.

================  ======  ========================================================
Bench             Mode    Figures
================  ======  ========================================================
hit, tt           slow    correct hit, arrival 1.184 ns, discriminator delay 463 ps
hit, tt           fast    correct hit, arrival 0.912 ns, discriminator delay 444 ps
startup, ss_cold  slow    4 correct hits, current ratio 0.9999
startup, ss_cold  fast    4 correct hits, current ratio 1.0000
================  ======  ========================================================

With the patch applied, the startup bench at ss_cold gave one correct hit of
four in both modes. The channel started on the 100 us ramp but stayed off after
every EN dip (0.03 to 0.09 uA of supply current), so the start_up row is not
met. The fault's build is now ``make netlists layout``, since the channel
simulates the drawn block.
