walk: HIT arrival for 8, 11, 20 and 40 fC
* ============================================================================
* walk.sp    HIT arrival from 8 to 40 fC
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vdac   vth_dac     0 {vth_level}

* Triangles of 455 ps rise and 1.01 ns fall, 15 uA peak at 11 fC
isensor sensor_in 0 PWL(0 0
+                1000n 0 1000.455n {15u*8/11}  1001.465n 0
+                1200n 0 1200.455n 15u         1201.465n 0
+                1400n 0 1400.455n {15u*20/11} 1401.465n 0
+                1600n 0 1600.455n {15u*40/11} 1601.465n 0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 3 ns from each
* pulse. ngspice restarts at a tenth of the gap after each breakpoint and
* doubles, so no step there is longer than about 9.5 ps.
vgrid_8fc  grid_8fc  0 PULSE(0 1 1000n 18p 18p 18p 54p 56)
vgrid_11fc grid_11fc 0 PULSE(0 1 1200n 18p 18p 18p 54p 56)
vgrid_20fc grid_20fc 0 PULSE(0 1 1400n 18p 18p 18p 54p 56)
vgrid_40fc grid_40fc 0 PULSE(0 1 1600n 18p 18p 18p 54p 56)

xdut vdda 0 in en speed vth hit channel

.control
save v(hit) v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

tran 1n 1.63u
let hit_out = v(hit)
let fout = v(xdut.xopen.fout)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata walk.txt hit_out fout sensor
.endc
.end
