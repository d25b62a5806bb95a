.. ==========================================================================
.. arrival_calibration.rst    Test-pulse calibration of the arrival spread
.. ==========================================================================

Test pulse takes off half of the arrival spread
===============================================

Failure
-------

Mismatch moves each channel's 11 fC arrival. The test pulse is meant to
calibrate a time offset per channel, so the stretch row arrival_calibrated
aims at a spread of 5 ps once each sample's own test-pulse arrival is taken
off. In a first run of eight samples a corner (``signoff sim
signoff/channel.toml calibration --corner ss_hot,ff_hot --at speed=0,1
--samples 8``, every block extracted) the spread fell by about half, and no
more.

=========  ====  ==============  ================  ==============
Corner     Mode  Sensor, sigma   Test pulse        Difference
=========  ====  ==============  ================  ==============
ss_hot     slow  91.8 ps         52.2 ps           42.3 ps
ss_hot     fast  58.3 ps         18.4 ps           41.0 ps
ff_hot     slow  75.4 ps         40.8 ps           36.1 ps
ff_hot     fast  58.8 ps         15.9 ps           43.3 ps
=========  ====  ==============  ================  ==============

ss_hot in slow mode has the widest sensor spread, so the two stretch rows
(``make calibration``, 30 samples) are held there.

Cause
-----

Two parts of the discriminator's mismatch move the arrival. Its delay moves
every arrival alike, and the test pulse takes it off. Its offset moves the
firing level, which shifts the arrival by the offset over FOUT's slope at the
crossing. The sensor's FOUT rises at about 0.07 mV/ps at 11 fC (the jitter of
5.9 ps over 0.41 mV of noise), so the 3.4 mV sigma of the offset gives about
50 ps. The test pulse arrives within one switch edge and its FOUT rises far
faster, so the same offset moves it by a few ps. The offset's part therefore
stays in the difference, which matches the 36 to 43 ps above.

Fix
---

None in this design. The offset's part needs the threshold trimmed per
channel, which the test pulse's s-curves give: VTH set for each channel at
its own 50 % point takes the offset off, after which the test pulse takes off
the delay. A per-channel threshold DAC is outside the channel. The two rows
stay stretch rows, printed as missed, in the configuration of
``make calibration``.
