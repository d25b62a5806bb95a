jitter: FOUT noise from .noise over the slope at the threshold
* ============================================================================
* jitter.sp    FOUT noise over the slope at the threshold
* ============================================================================
.include fixture.spice
.options sparse

* charge in fC, 15 uA peak at 11 fC with the same 455 ps / 1.01 ns shape
.param speed=1 vth_level=0.3 t_pulse=0.5n charge=11

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 DC 0 AC 1 PULSE(0 {15u*charge/11} {t_pulse} 455p 1010p 1p 1)
vsense  in        sensor_in 0

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(vth) v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

* Noise density at FOUT
noise v(xdut.xopen.fout) isensor dec 50 100k 10g
setplot noise1
let fout_density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt fout_density
setplot noise2
let ngspice_noise_uv = onoise_total * 1e6
print ngspice_noise_uv

* Slope at the threshold crossing
tran 1p 3n 0 1p
let fout = v(xdut.xopen.fout)
let vth_in = v(vth)
let sensor = i(vsense)
wrdata slope.txt fout vth_in sensor
.endc
.end
