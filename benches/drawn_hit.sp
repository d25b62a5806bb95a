drawn_hit: one 8 fC sensor pulse into the channel drawn whole
* ============================================================================
* drawn_hit.sp    One 8 fC pulse into the extracted channel
* ============================================================================
.include fixture.spice

* 8 fC in the 455 ps / 1.01 ns shape of the hit bench, 15 uA peak at 11 fC
.param speed=1 vth_level=0.3 t_pulse=1.1u charge=8

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 PULSE(0 {15u*charge/11} {t_pulse} 455p 1010p 1p 1)
vsense  in        sensor_in 0

* Breakpoints every 18 ps over the 9 ns round the pulse, as in the hit bench
vgrid step_grid 0 PULSE(0 1 {t_pulse-0.5n} 18p 18p 18p 54p 167)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
* FOUT inside the extracted channel, whose inner nets are flat
save v(hit) v(vth) v(xdut.xopen_fout) i(vsense)

* Threshold 20 mV above the FOUT baseline
op
let baseline = v(xdut.xopen_fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

tran 5n 1.13u
let hit_out = v(hit)
let fout = v(xdut.xopen_fout)
let vth_in = v(vth)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata drawn_hit.txt hit_out fout vth_in sensor
.endc
.end
