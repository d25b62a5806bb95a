.. ==========================================================================
.. large_charge.rst    Split HIT on large charges in slow mode
.. ==========================================================================

HIT splits on large charges in slow mode
========================================

Failure
-------

In slow mode a 400 fC sensor pulse at tt gave two HIT pulses, and so did
700 fC at ff_hot. The second rise is a false hit, and the first pulse is cut
short. The table gives the hit bench's HIT rises after the pulse start in the
channel of the previous commit (``signoff sim signoff/channel.toml hit
--corner CORNER --at speed=0 --at charge=Q --out build/clamp_before_CORNER_Q``,
every block extracted). IN's lowest level comes from the same decks run
again by hand with IN saved.

=========  ========  ==================  ==========
Corner     Charge    HIT rises           IN lowest
=========  ========  ==================  ==========
tt         400 fC    0.93 and 1.97 ns    -0.27 V
ff_hot     700 fC    0.59 and 2.34 ns    -1.00 V
=========  ========  ==================  ==========

Cause
-----

In slow mode the TIA's load carries 200 uA, so OUT slews slowly, and a large
pulse pulls IN far below its rest level of 0.69 V. M1 cuts off, and IN's fall,
fed through Cf, pulls OUT (TOUT) back to its rest level for about 0.5 ns
between a small first lobe and the main pulse. When the first lobe just
crosses VTH, HIT fires on it, falls in the gap and fires again on the main
pulse.

Fix
---

A swing clamp M6 (nfet_01v8, W = 4 um, L = 0.15 um, one finger) is connected
with its drain on VDD, its gate on OUT and its source on IN. At rest OUT and IN
both sit near 0.69 V, so VGS is zero. At 40 fC OUT - IN reaches 0.20 to
0.22 V (tt in both modes, ff_hot and ss_cold in slow mode), well under the
threshold with body effect (hit bench decks run by hand at 40 fC,
``build/clamp_work/hand/q40``). Once OUT - IN passes the threshold M6 sources
current into IN, which stops IN's fall and with it the dip on OUT.

A 2 um clamp was tried first. It gave one HIT at the charges and corners of
the check below (``build/clamp_w2_CORNER_Q``, run before the inject block was
added), but two at 900 fC at ff_hot in slow mode (rises 0.66 and 1.41 ns), so
the width was doubled.

In the layout M6 is placed left of the cascode, next to Rf and Cf. Its source
drops about 1 um on metal 1 onto the gate strip of M1, its gate rises on
metal 2 to the OUT bus, and its drain reaches the VDD bus on metal 3 over the
loads. The lower gate contact is left off to make room for the source wire.
The cell area stays at 653 um2 and the wiring capacitance rises from 128 to
132 fF. ``signoff run signoff/tia.toml`` ends in SIGNOFF PASS, with a worst
TOUT peak of 45.9 mV (ff_hot, slow) against the 38 mV row.

Check
-----

The channel runs below have all six blocks extracted, the inject block
included. The hit bench was run with and without M6 at each charge
(``--out build/clamp_CORNER_Q`` with the command above, ``_speed1`` appended
for fast mode). The runs without M6 (``build/clamp_none_CORNER_Q``) use a copy
of ``signoff/channel.toml`` whose TIA is the layout and schematic of the
previous commit. IN is not saved by the bench, so its lowest level comes from
the same run folders started again by hand with IN saved.

The table gives the HIT rises after the pulse start, the HIT fall with M6 and
IN's lowest level.

=========  ====  ========  ==============  ========  ========  ==========  =========
Corner     Mode  Charge    Rises, no M6    Rises     Fall      IN, no M6   IN
=========  ====  ========  ==============  ========  ========  ==========  =========
tt         slow  400 fC    0.84 ns         0.86 ns   5.44 ns   -0.20 V     -0.07 V
tt         slow  700 fC    3.45 ns         1.98 ns   5.62 ns   -0.99 V     -0.34 V
tt         slow  1000 fC   4.73 ns         2.23 ns   5.73 ns   -1.70 V     -0.54 V
ff_hot     slow  400 fC    0.58 ns         0.58 ns   3.88 ns   -0.12 V     0.07 V
ff_hot     slow  700 fC    0.59, 2.25 ns   0.59 ns   4.02 ns   -0.90 V     -0.19 V
ff_hot     slow  1000 fC   3.23 ns         1.02 ns   4.11 ns   -1.62 V     -0.38 V
ss_cold    slow  400 fC    3.04 ns         2.82 ns   6.84 ns   -0.23 V     -0.16 V
ss_hot     slow  400 fC    1.17 ns         1.17 ns   6.45 ns   -0.22 V     -0.09 V
tt         fast  400 fC    0.38 ns         0.39 ns   3.25 ns   0.32 V      0.55 V
ff_hot     fast  400 fC    0.34 ns         0.34 ns   3.18 ns   0.41 V      0.61 V
=========  ====  ========  ==============  ========  ========  ==========  =========

With M6 HIT rises once in every run. The inject block's capacitor on IN slows
IN's fall, so the unclamped channel no longer splits at 400 fC at tt, but it
still splits at 700 fC at ff_hot. The decks of ``build/clamp_tt_400`` and
``build/clamp_ff_hot_1000`` were also run by hand at other charges in slow
mode, and each gave one HIT: 405 to 450 fC at tt in steps of 5 to 15 fC, and
850 to 990 fC at ff_hot in steps of 15 to 25 fC. The 2 um clamp was checked on
the same ff_hot deck with M6's width changed in the netlist.

Above about 440 fC at tt and near 1000 fC at ff_hot, and already at 400 fC at
ss_cold, the first lobe stays under VTH and HIT rises on the main pulse. HIT
then arrives late (2.23 ns at 1000 fC at tt against 4.73 ns without M6). This
is a walk on charges far beyond the timing range, not a false hit, and the
bench counts it as correct.

The 11 fC rows at tt were run on the same channel without M6
(``build/clamp_before_inject``, with the copied configuration) and with it (``signoff sim
signoff/channel.toml hit jitter loop --corner tt --out build/clamp_after``).
The table gives their figures.

=============================  ====  ===========  ===========
Figure                         Mode  Without M6   With M6
=============================  ====  ===========  ===========
FOUT peak                      slow  44.39 mV     43.97 mV
FOUT peak                      fast  46.71 mV     46.37 mV
HIT arrival                    slow  1.2113 ns    1.2207 ns
HIT arrival                    fast  0.7966 ns    0.8016 ns
Discriminator delay            slow  460.5 ps     462.0 ps
Discriminator delay            fast  312.5 ps     313.0 ps
Jitter                         slow  5.81 ps      5.88 ps
Jitter                         fast  4.77 ps      4.78 ps
Loop unity gain, -20 C         slow  0.448 GHz    0.438 GHz
Loop unity gain, -20 C         fast  0.864 GHz    0.835 GHz
Phase margin, -20 C            slow  50.69 deg    51.12 deg
Phase margin, 85 C             slow  52.47 deg    52.91 deg
Phase margin, -20 C            fast  79.25 deg    79.73 deg
Phase margin, 85 C             fast  82.16 deg    82.68 deg
=============================  ====  ===========  ===========

Both modes give a correct hit, and all rows of these benches are met. M6 adds
about 9 ps to the slow-mode arrival, which is common to all charges in the
timing range. At ss_cold (``--out build/clamp_after_ss_cold``) the
discriminator delay with M6 is 563 ps in slow mode and 385 ps in fast mode,
and the phase margin is 49.5 deg at -20 C in slow mode.
