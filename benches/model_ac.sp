model_ac: transimpedance, follower gain and FOUT noise density for the channel model
* ============================================================================
* model_ac.sp    AC and .noise of the TIA and follower in the channel, with their loads
* ============================================================================
* Run by lla.model_bench. The TIA is loaded by the follower and the follower by the
* discriminator, as in the channel, so the channel itself is the block bench.
.include fixture.spice
.options sparse

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 DC 0 AC 1
vsense  in        sensor_in 0

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(xdut.xopen.tout) v(xdut.xopen.fout)

* Threshold 20 mV above the baseline, as in the channel benches
op
let tout_rest = v(xdut.xopen.tout)
let fout_rest = v(xdut.xopen.fout)
let vth_set = fout_rest + 0.02
print tout_rest fout_rest
alterparam vth_level = $&vth_set
reset
set wr_singlescale
set wr_vecnames

* TOUT and FOUT per ampere of sensor current
ac dec 40 1meg 20g
let tout = v(xdut.xopen.tout)
let fout = v(xdut.xopen.fout)
wrdata model_ac.txt tout fout

* FOUT noise density, the band of the jitter bench
noise v(xdut.xopen.fout) isensor dec 50 100k 10g
setplot noise1
let fout_density = onoise_spectrum
wrdata model_noise.txt fout_density
.endc
.end
