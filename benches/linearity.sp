linearity: FOUT peak at 2, 5, 11, 20 and 30 fC
* ============================================================================
* linearity.sp    FOUT peaks from 2 to 30 fC
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

* Triangles of 455 ps rise and 1.01 ns fall, 15 uA peak at 11 fC
isensor sensor_in 0 PWL(0 0
+                100n 0 100.455n {15u*2/11}  101.465n 0
+                300n 0 300.455n {15u*5/11}  301.465n 0
+                500n 0 500.455n 15u         501.465n 0
+                700n 0 700.455n {15u*20/11} 701.465n 0
+                900n 0 900.455n {15u*30/11} 901.465n 0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 3 ns from each
* pulse. ngspice restarts at a tenth of the gap after each breakpoint and
* doubles, so no step there is longer than about 9.5 ps.
vgrid_2fc  grid_2fc  0 PULSE(0 1 100n 18p 18p 18p 54p 56)
vgrid_5fc  grid_5fc  0 PULSE(0 1 300n 18p 18p 18p 54p 56)
vgrid_11fc grid_11fc 0 PULSE(0 1 500n 18p 18p 18p 54p 56)
vgrid_20fc grid_20fc 0 PULSE(0 1 700n 18p 18p 18p 54p 56)
vgrid_30fc grid_30fc 0 PULSE(0 1 900n 18p 18p 18p 54p 56)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

tran 1n 1u
let fout = v(xdut.xopen.fout)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt fout sensor
.endc
.end
