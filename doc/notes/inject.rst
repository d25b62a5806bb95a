.. ==========================================================================
.. inject.rst    Test-pulse injector, design and sign-off
.. ==========================================================================

Test-pulse injector
===================

1. Design
---------

The injector puts a known charge on the channel input for calibration. A MIM
capacitor CINJ couples the injection node INJ to IN. INJ rests at VCAL, which
a DAC sets anywhere from 0 to 1.8 V. When CAL rises, a pull-down steps INJ to
VSS in one edge, which draws CINJ times VCAL out of IN, the same sign as the
sensor's charge. When CAL falls, INJ returns to VCAL through a high-value
poly resistor R_HOLD onto a hold capacitor C_HOLD, with a time constant near
1 us, so the return edge is far too slow to give a hit. At most about 55 nA
(VCAL of 1.8 V at ff_hot) flows into IN at the start of the return, which
is under 0.3 mV across the TIA's 5 kOhm feedback resistor.

CINJ's bottom plate (metal3) is on INJ and its top plate on IN, so IN
carries CINJ and little more. In the kit's subcircuit the first terminal
(c0) is the top plate and the second (c1) the bottom plate. C_HOLD is a MIM
capacitor from INJ to VSS with its bottom plate on INJ as well. Two
inverters buffer CAL, so the pull-down's gate edge does not depend on the CAL
line. The block has no ideal element.

Note that the block adds about 26 fF to IN when it is attached to the
channel (CINJ to the stiff INJ node, with its wiring), against the pad's
120 fF. The channel's rows were signed off without it.

The subcircuit ``inject`` has the ports below, in this order.

======  =========  ===============  =========================================
Port    Direction  Level            Function
======  =========  ===============  =========================================
VDD     supply     1.71 to 1.89 V   CAL buffer supply
VSS     supply     0 V              substrate, pull-down and C_HOLD
IN      output     one Vgs          channel input, CINJ's top plate
CAL     input      1.8 V CMOS       1 steps INJ to VSS and injects the charge
VCAL    input      0 to 1.8 V       injection level, from a DAC
======  =========  ===============  =========================================

2. Sizing
---------

R_HOLD is set by the static current. With CAL high the pull-down holds INJ
at VSS, and VCAL drives R_HOLD alone, so R_HOLD must stay above 0.9 MOhm at
the low resistor corner to keep that current under 2 uA at VCAL of 1.8 V.
C_HOLD then sets the return time constant. The pull-down is sized for the
edge on C_HOLD, and the buffer for the pull-down's gate. The devices are
given in the table below.

========  ======================  ==========================  =====================================================
Device    Kind                    Size                        Reason
========  ======================  ==========================  =====================================================
CINJ      cap_mim_m3_1            3.4 x 3.4 um                25.35 fF at tt by the kit model, about 25 fF
C_HOLD    cap_mim_m3_1            18 x 18 um                  0.66 pF, a return time constant near 1 us with R_HOLD
R_HOLD    res_high_po             0.35 x 1148 um              about 1.15 MOhm, drawn as 41 strips of 28 um
M_PULL    nfet_01v8               30/0.15 um, 6 fingers       INJ from 1.8 V to VSS in under 200 ps at ss_hot
MN1, MP1  nfet_01v8, pfet_01v8    1/0.15 um, 2/0.25 um        first inverter, CAL_B
MN2, MP2  nfet_01v8, pfet_01v8    2/0.15 um, 8/0.25 um        second inverter, drives M_PULL's gate
========  ======================  ==========================  =====================================================

The pfets have L=0.25 for their leakage at ff_hot, as in the wake block.
res_high_po is used and not res_xhigh_po, whose model loses its temperature
coefficient in ngspice. C_HOLD lies over the resistor strips, so the block
is little larger than R_HOLD.

3. Noise
--------

The devices that hold INJ reach IN through CINJ. At rest R_HOLD's noise
current, about 0.12 pA/sqrt(Hz), is divided by C_HOLD over CINJ (about 27)
above a few hundred kHz, which gives about 4.5 fA/sqrt(Hz) at IN against the
1.8 pA/sqrt(Hz) of the TIA's 5 kOhm feedback resistor. With CAL high, the
thermal noise of M_PULL's on-resistance (about 20 Ohm at tt) lies across CINJ, and
its share of the feedback resistor's noise power grows as the square of
frequency, to 0.27 % at 1 GHz.

The bench checks this with .noise on a second injector whose IN is held by an
ideal source, and gives the noise power into IN from 100 kHz to 1 GHz as a
share of that of a kit res_high_po of Rf's drawn size over the same band.
The figures of section 5 were taken with an ideal 5 kOhm resistor as that
reference, which a later tt and ff_hot run with the kit resistor matched
within 0.012 percentage points (0.0049 % and 0.092 % at tt). The feedback
resistor is only one part of the channel's output noise, so the share of
that noise is lower still. Section 5 gives the shares at each corner.

The spectra were taken from a copy of the bench's tt run (extracted) whose
three .noise runs span 100 kHz to 10 GHz. The table gives the block's noise
power density at IN as a fraction of the feedback resistor's.

==========  ==========  ==========
Frequency   CAL low     CAL high
==========  ==========  ==========
1 MHz       5.0e-6      2.8e-9
100 MHz     2.2e-5      2.8e-5
1 GHz       7.7e-5      2.7e-3
3.16 GHz    1.8e-4      2.4e-2
==========  ==========  ==========

Above 1 GHz the TIA and the follower have little gain left, so the block
stays far under a tenth of the channel's output noise power.

4. Layout
---------

``layout/inject.tcl`` draws the block from the kit's generators. R_HOLD is 41
strips of res_high_po_0p35 at a pitch of 0.83 um, joined in series at
alternate ends, with VCAL at the bottom of the first strip and INJ at the
top of the last. C_HOLD sits over the strips. CINJ sits beside it at the top,
and their bottom plates are joined on metal3 by a bar that runs on to the
pull-down. The top plate of C_HOLD reaches the substrate ring on metal4. The
pull-down has its drains on INJ above its middle and its sources on VSS
below, and both gate pad rows join on its right. The CAL buffer stands below
it, each inverter an NMOS above a PMOS, with the PMOS in an n-well with its
own n+ ring. A p+ ring surrounds the block.

Every port is labelled in the top cell, as the table gives. INJ is labelled
as well, for probes.

======  ======  ===========================================
Port    Layer   Place
======  ======  ===========================================
VDD     metal2  VDD rail over the n+ ring's bottom side
VSS     metal1  lower left corner of the p+ ring
IN      metal4  CINJ's top plate
CAL     metal1  stub left of the first inverter's gate
VCAL    metal1  bottom end of the first resistor strip
======  ======  ===========================================

The block is 44.1 x 34.8 um (1554 um2), with 96 fF of extracted wiring
capacitance. Magic extracts CINJ at its drawn size and adds 1.42 fF from IN
to INJ (the top plate's fringe to the bottom plate around it) and 0.20 fF
from IN to VSS.

.. image:: ../plots/inject_layout.png

5. Results
----------

The bench (``benches/inject_charge.sp``) drives CAL through a kit buf_2 from
a 100 ps edge and VCAL through the 10 kOhm res_high_po and 1 pF MIM of the
VTH DAC. IN is loaded by the 120 fF pad and a 1 kOhm res_high_po to 0.7 V,
with a zero-volt source in that path whose current is integrated for the
charge. A bench MIM of CINJ's drawn size is stepped by VCAL at the same time,
because the MIM's value moves by about 18 % over the cap corners. The row
holds the charge out of IN at VCAL of 1 V to within 10 % of that reference.
The bench also prints the INJ fall from 90 to 10 %, the static current from
VCAL and VDD with CAL high, the time from CAL falling to INJ back at 63 %
of its rest level, which is the return time constant, and the two noise
shares of section 3 (CAL low and CAL high, 100 kHz to 1 GHz).

The whole run of ``signoff run signoff/inject.toml``, with the block
extracted from its layout, ended in SIGNOFF PASS with the figures below at
VCAL of 1 V. DRC had no error and LVS matched.

=========  =========  ============  ========  ==========  ===========  ============  =============
Corner     Charge     Against ref.  INJ fall  Static      Return       Noise, low    Noise, high
=========  =========  ============  ========  ==========  ===========  ============  =============
tt         26.49 fC   +5.60 %       106 ps    0.839 uA    0.942 us     0.0049 %      0.091 %
ss_cold    30.94 fC   +4.88 %       133 ps    0.778 uA    1.137 us     0.0056 %      0.120 %
ss_hot     30.97 fC   +4.95 %       149 ps    0.738 uA    1.197 us     0.0055 %      0.170 %
ff_hot     22.58 fC   +6.86 %       104 ps    0.921 uA    0.766 us     0.0043 %      0.088 %
=========  =========  ============  ========  ==========  ===========  ============  =============

The charge stands 5 to 7 % above the reference because of the 1.42 fF that
Magic adds between IN and INJ, which the kit model already counts in part in
its perimeter term. It is largest at ff_hot, where the MIM is smallest. On
the schematic the charge at VCAL of 1 V is within 0.21 % of the reference at
every corner.

The return time constant and the static current at other levels of VCAL come
from ``signoff sim signoff/inject.toml inject_charge --corner C --at
vcal=V``, run for each corner and level, extracted. The table gives them.

=========  ==============  ==============  ==============  ===============
Corner     Return, 0.45 V  Return, 1.6 V   Static, 1.8 V   INJ fall, 1.8 V
=========  ==============  ==============  ==============  ===============
tt         0.971 us        0.932 us        1.51 uA         134 ps
ss_cold    1.173 us        1.125 us        1.40 uA         170 ps
ss_hot     1.231 us        1.185 us        1.33 uA         186 ps
ff_hot     0.796 us        0.755 us        1.66 uA         124 ps
=========  ==============  ==============  ==============  ===============

The return time constant lies between 0.75 and 1.23 us over the corners and
levels, and the static current stays under 1.7 uA at the highest VCAL.

Two broken copies of the schematic netlist were run through the bench at tt
(``signoff sim`` on a configuration pointing at each). With CINJ's top plate
left open, and with the pull-down's gate tied to VSS, the row read -100 %,
so both fail it. The planted layout fault
``tests/faults/inject_missing_via.patch`` leaves out the via2 from the last
resistor strip to the INJ bar. In the whole run it was caught by LVS, which
found the resistor's end apart from INJ.

6. Design failures
------------------

The failures below were met while the block was designed.

Reference charge off by 3.8 %
   The first bench integrated the charges with a 1 ns maximum step and drove
   the reference MIM directly from an ideal step. The schematic then read
   +3.8 % against the reference, because the coarse steps sampled the
   reference's current, a 100 ps pulse, badly. The reference now has a
   1 kOhm res_high_po in its sense path as IN has, and the run uses a 100 ps
   maximum step, which keeps the ratio of the two charges within 0.1 % of a
   20 ps run.

.noise aborted in the bench
   ngspice refused .noise with an input source that had no AC value, and
   then reported no data saved once the transient's save list was given. The
   noise source carries ``ac 1``, and the three .noise runs come before the
   save list.

INJ edge of 268 ps
   With a 20/0.15 um pull-down and a 4 um PMOS in the second inverter, INJ
   fell from 90 to 10 % in 268 ps at ss_hot and VCAL of 1.8 V (schematic).
   A 40 um pull-down still gave 223 ps, because the gate edge set the pace.
   The pull-down is now 30 um with an 8 um PMOS driving it, which gives
   190 ps on the schematic and 186 ps extracted.

Vias refused by the kit's procs
   ``sky130::via1_draw`` and its siblings read the box in internal units,
   so under ``units microns`` they rejected every via as too small. The
   pull-down's fingers were left apart and LVS failed. The script draws its
   vias with the same enclosures in its own ``via`` procedure.

Metal1 spacing at the inverter vias
   The kit's via1 enclosure widens metal1 sideways. On the 1 and 2 um NMOS,
   whose diffusion columns are 0.44 um apart, the two widened columns came
   within 0.08 um of each other. Vias on narrow device columns now take both
   enclosures along the column.
