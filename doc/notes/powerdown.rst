.. ==========================================================================
.. powerdown.rst    HIT pulse at every power-down in fast mode
.. ==========================================================================

HIT pulses when EN falls
========================

Failure
-------

With FOUT at rest and VTH 20 mV over the baseline, HIT rose to the full supply
0.99 ns after EN fell and stayed high until 1.83 ns at tt in fast mode, and
from 0.79 to 1.65 ns at ff_hot in fast mode. Slow mode gave no pulse. The
powerdown bench, run on the drawn core as it stood (TIA and follower
extracted, the three-stage discriminator with its falling output Z), gave one
false edge in each fast-mode run.

Cause
-----

SLEEP parks VBP at VDD two gates after EN falls, which turns the
discriminator's tails off. Z rested high, was pulled low by the mirror as its
tail died, and the inverter after it raised ZB while the stretched ARM was
still high for about 2.5 ns, so the ARM NAND let HIT through. No bench looked
at HIT while EN fell or was low, and the startup bench's 10 ns steps stepped
over the pulse.

Fix
---

- ARM's output stage in the wake block is now a NOR of the stretched ARM_N
  and EN_B, so ARM falls one gate after EN_B, without the stretch, and two
  gates before SLEEP moves any bias line. The stretch still holds on every
  other fall of ARM.
- The discriminator's third stage now rests with Z low and raises it on a
  hit into the ARM NAND. Tails parked in sleep leave Z low, so a late ARM
  would still give no pulse.

Check
-----

The powerdown bench lowers EN at rest, lowers it 0.3 ns and 0.8 ns into
40 fC pulses, and raises it 0.3 ns after a third 40 fC pulse has started,
with a 10 ps breakpoint grid over each edge. Rows hold every corner in both
modes: no HIT rise that answers no pulse (powerdown_false_edges), at most one
rise for a pulse in flight (powerdown_flight_rises), HIT low within 5 ns of EN
falling (powerdown_high_after), and correct hits on the 11 fC pulses away
from the EN edges, so that a dead channel cannot pass (powerdown_hits).
