walk: HIT arrival and width from 6 to 40 fC, then large charges
* ============================================================================
* walk.sp    HIT arrival and width over a train of charges
* ============================================================================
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

* ----------------------------------------------------------------------------
* Sensor pulses
* ----------------------------------------------------------------------------

* Triangles of 455 ps rise and 1.01 ns fall, 15 uA peak at 11 fC. The walk
* train of 6 to 40 fC comes every 60 ns in rising order, so each pulse
* follows a smaller one; the large charges follow every 100 ns.
isensor sensor_in 0 DC 0 AC 1 PWL(0 0
+   100n 0  100.455n {15u*6/11}     101.465n 0
+   160n 0  160.455n {15u*7/11}     161.465n 0
+   220n 0  220.455n {15u*8/11}     221.465n 0
+   280n 0  280.455n {15u*10/11}    281.465n 0
+   340n 0  340.455n 15u            341.465n 0
+   400n 0  400.455n {15u*13/11}    401.465n 0
+   460n 0  460.455n {15u*16/11}    461.465n 0
+   520n 0  520.455n {15u*20/11}    521.465n 0
+   580n 0  580.455n {15u*25/11}    581.465n 0
+   640n 0  640.455n {15u*30/11}    641.465n 0
+   700n 0  700.455n {15u*40/11}    701.465n 0
+   760n 0  760.455n {15u*50/11}    761.465n 0
+   860n 0  860.455n {15u*100/11}   861.465n 0
+   960n 0  960.455n {15u*200/11}   961.465n 0
+  1060n 0  1060.455n {15u*400/11}   1061.465n 0
+  1160n 0  1160.455n {15u*700/11}   1161.465n 0
+  1260n 0  1260.455n {15u*1000/11}  1261.465n 0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 4.3 ns from each
* pulse of the walk train, which holds HIT's fall at 40 fC, and over 2 ns
* from each large charge. ngspice restarts at a tenth of the gap after each
* breakpoint and doubles, so no step there is longer than about 9.5 ps.
vgrid_6fc    grid_6fc    0 PULSE(0 1  100n 18p 18p 18p 54p 80)
vgrid_7fc    grid_7fc    0 PULSE(0 1  160n 18p 18p 18p 54p 80)
vgrid_8fc    grid_8fc    0 PULSE(0 1  220n 18p 18p 18p 54p 80)
vgrid_10fc   grid_10fc   0 PULSE(0 1  280n 18p 18p 18p 54p 80)
vgrid_11fc   grid_11fc   0 PULSE(0 1  340n 18p 18p 18p 54p 80)
vgrid_13fc   grid_13fc   0 PULSE(0 1  400n 18p 18p 18p 54p 80)
vgrid_16fc   grid_16fc   0 PULSE(0 1  460n 18p 18p 18p 54p 80)
vgrid_20fc   grid_20fc   0 PULSE(0 1  520n 18p 18p 18p 54p 80)
vgrid_25fc   grid_25fc   0 PULSE(0 1  580n 18p 18p 18p 54p 80)
vgrid_30fc   grid_30fc   0 PULSE(0 1  640n 18p 18p 18p 54p 80)
vgrid_40fc   grid_40fc   0 PULSE(0 1  700n 18p 18p 18p 54p 80)
vgrid_50fc   grid_50fc   0 PULSE(0 1  760n 18p 18p 18p 54p 37)
vgrid_100fc  grid_100fc  0 PULSE(0 1  860n 18p 18p 18p 54p 37)
vgrid_200fc  grid_200fc  0 PULSE(0 1  960n 18p 18p 18p 54p 37)
vgrid_400fc  grid_400fc  0 PULSE(0 1 1060n 18p 18p 18p 54p 37)
vgrid_700fc  grid_700fc  0 PULSE(0 1 1160n 18p 18p 18p 54p 37)
vgrid_1000fc grid_1000fc 0 PULSE(0 1 1260n 18p 18p 18p 54p 37)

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

* Noise density at FOUT, for the arrival and TOT jitter at 11 fC
noise v(xdut.xopen.fout) isensor dec 50 100k 10g
setplot noise1
let fout_density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt fout_density

tran 1n 1.34u
let hit_out = v(hit)
let fout = v(xdut.xopen.fout)
let vth_in = v(vth)
let sensor = i(vsense)
wrdata walk.txt hit_out fout vth_in sensor
.endc
.end
