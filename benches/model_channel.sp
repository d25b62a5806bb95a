model_channel: the whole channel at 11 fC, against the channel model
* ============================================================================
* model_channel.sp    FOUT and HIT of one 11 fC pulse, from the rest state
* ============================================================================
* Run by lla.model_bench after the fits; the pulse starts 2 ns into the run.
.include fixture.spice

.param speed=1 vth_level=0.3 t_pulse=2n charge=11

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 PULSE(0 {15u*charge/11} {t_pulse} 455p 1010p 1p 1)
vsense  in        sensor_in 0

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(vth) v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
alterparam vth_level = $&vth_set
reset

* 10 ps steps throughout: the run is 12 ns, past FOUT's peak and HIT's fall
tran 10p 12n 0 10p
let hit_out = v(hit)
let fout = v(xdut.xopen.fout)
let vth_in = v(vth)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata model_channel.txt hit_out fout vth_in sensor
.endc
.end
