Channel model: fits and the slow-mode peak
==========================================

The channel model (lla/model.py) takes a two-pole transimpedance, a follower
gain with one pole, the FOUT noise density, and the discriminator's offset and
delay law from block simulations at each corner and mode (model bench), and is
held to the whole channel at 11 fC on the FOUT peak (locked row model_peak,
10% at most, aim 3%). Four faults of the first cut, each met in a run of the
model bench with the TIA and follower extracted:

1. **Delay law that did not move.** The law t_d = t_0 + k / V_od^n was first
   fitted in seconds and volts. The least-squares fit stopped at its starting
   point (k and n unchanged, a worst error of 1.3 to 3.9 ns), and the model's
   arrival at 11 fC was 480 ps late. Cause: parameters 12 orders of magnitude
   apart. Fix: the fit is made in picoseconds and millivolts, with t_0 held
   at zero or above; it now fits the measured delays within 0.2 to 2.7 ps.

2. **Offset of the wrong sign.** The model first fired at VTH plus the offset
   bench's offset, whose sign is the flip point less the baseline, so a
   positive one fires early. At ff_hot (offset +3.9 mV) the measured delay
   then fell as the overdrive fell, which no comparator does. Fix: the model
   fires at VTH less the offset, and the bench measures each delay from FOUT's
   crossing of that level. A test holds both signs.

3. **Flat-band fit.** The two poles were first fitted with every frequency
   from 30 MHz to 3 GHz weighed alike. In slow mode the TIA peaks near
   400 MHz (Q near 1) and falls faster than two poles above 600 MHz, so the
   fit traded the band below the peak for the band above it, and the model's
   FOUT peak was 3.5% high at tt in slow mode. Fix: each frequency weighs by
   the magnitude of the sensor pulse's spectrum there, which is where the
   peak is made. At tt the error became 0.04% in fast mode and 2.6% (low) in
   slow mode.

4. **Train at fixed charges.** The disc's delay was measured on six pulses
   of 5 to 40 fC. Under the planted fault (Rf at half its length) the front
   end has half the gain, only three of those pulses fired, the delay fit
   had too few points, and the model bench failed instead of failing the
   tia_transimpedance row: the clean-clone CI run reported the fault as not
   caught. Fix: the train's pulses are sized by the model's own gain to stand
   8, 14, 25, 45, 80 and 140 mV over VTH, the overdrives of 8 to 40 fC at tt,
   so the train follows the front end wherever its gain lies. Below 8 mV the
   delay law is extrapolated. The fault now moves the fitted transimpedance
   to 2.17 to 3.05 kOhm and fails the row at every corner and mode.

What stays
----------

After the three fixes the model bench gives a peak error of 0.04 to 0.80% in
fast mode and 2.0 to 4.2% in slow mode over the four corners (model sweep,
doc/model_sweep.rst), inside the 10% row at every corner and over the 3% aim
in slow mode at ss_cold (3.3%) and ss_hot (4.2%).

The rest of the slow-mode error is not in the fit. Convolving the sensor
pulse with the simulated AC response itself, with no fit at all, gives a FOUT
peak of 44.16 mV at tt in slow mode, where the transient gives 45.11 mV
(2.1% more), and 45.69 mV at ss_hot, where the transient gives 47.62 mV (4.0%
more). The DC transfer of the channel is linear within 0.5% to 15 uA, so the
excess is dynamic: at the slow-mode currents the charging currents of the
TIA's and follower's nodes on the pulse edge are a sizeable part of their
bias currents, and the small-signal gain grows during the pulse. A linear
model of any order fitted to the AC stays 2 to 4% below the transistors in
slow mode, and there predicts the jitter at 8 and 11 fC 7 to 12% high and the
walk 6 to 17% high (model sweep), which errs on the safe side for both.
