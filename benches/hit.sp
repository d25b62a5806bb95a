hit: one sensor pulse after a microsecond with EN high
* ============================================================================
* hit.sp    One sensor pulse after a quiet microsecond
* ============================================================================
.include fixture.spice

* charge in fC, 15 uA peak at 11 fC with the same 455 ps / 1.01 ns shape
.param speed=1 vth_level=0.3 t_pulse=1.1u charge=11

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 PULSE(0 {15u*charge/11} {t_pulse} 455p 1010p 1p 1)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so this source,
* tied to nothing else, puts a breakpoint every 18 ps over the 9 ns around the
* pulse. ngspice restarts at a tenth of the gap after each breakpoint and
* doubles, so no step there is longer than about 9.5 ps.
vgrid step_grid 0 PULSE(0 1 {t_pulse-0.5n} 18p 18p 18p 54p 167)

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

* Steps of up to 5 ns over the quiet microsecond, where the channel rests at
* its operating point
tran 5n 1.13u
let hit_out = v(hit)
let fout = v(xdut.xopen.fout)
let vth_in = v(vth)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata hit.txt hit_out fout vth_in sensor
.endc
.end
