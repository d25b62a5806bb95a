.. ==========================================================================
.. bias_noise.rst    Reference noise at FOUT through VBP_TIA
.. ==========================================================================

Bias lines above a tenth of the FOUT noise power
================================================

Failure
-------

The noise bench (integrated .noise of every device at FOUT, 100 kHz to
10 GHz, schematic) gave the bias block 36 to 60% of the FOUT noise power, the
most in slow mode at ff_hot. The plan allows a bias line at most a tenth before
it gets a filter.

Cause
-----

VBP_TIA is a diode of half a unit at 20 uA that feeds 25 load units, so the
noise current of its sink and of the reference core reaches the TIA output
multiplied by 50. The line had no filter, since the plan starts without bias
decoupling to keep the wake-up fast.

Fix
---

A res_high_po filter sits between the VBP_TIA diode and each load group: 88 um
(about 80 kOhm) to the five-unit group and 22 um (about 20 kOhm) to the
twenty-unit group, each with a pole near 20 MHz on the group's own gate
capacitance. The block's share fell to 21 to 31% (23 to 33% once the discriminator's input
pair was widened), and the wake-up time stayed
at 100 to 150 ns at every corner (wake bench). The remaining share is spread
over the reference core, the VBN line and the VCAS line, which are not filtered
yet.
