powerdown: EN edges at rest and with pulses in flight
* ============================================================================
* powerdown.sp    EN falls and rises at rest and with pulses in flight
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3

* EN falls at rest (0.5 us), 0.3 ns into a 40 fC pulse (1.2 us) and 0.8 ns
* into another (1.9 us), and rises 0.3 ns after a third has started (2.1 us).
* Each EN high lasts 500 ns, well past the wake-up.
vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
vspeed speed_drive 0 {speed*vdd}
ven    en_drive    0 PWL(0 {vdd}
+                        0.5u      {vdd} 0.5001u      0 0.7u 0 0.7001u {vdd}
+                        1.2003u   {vdd} 1.2004u      0 1.4u 0 1.4001u {vdd}
+                        1.9008u   {vdd} 1.9009u      0 2.1u 0 2.1001u {vdd})
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

* 11 fC before the first EN fall and at the end, 40 fC round the EN edges
isensor sensor_in 0 PWL(0 0
+                0.3u     0 0.300455u     15u      0.301465u     0
+                1.2u     0 1.200455u     54.545u  1.201465u     0
+                1.9u     0 1.900455u     54.545u  1.901465u     0
+                2.0997u  0 2.100155u     54.545u  2.101165u     0
+                2.6u     0 2.600455u     15u      2.601465u     0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 10 ns from each EN
* fall and over 5 ns from each EN rise and quiet pulse. ngspice restarts at a
* tenth of the gap after each breakpoint and doubles, so no step there is
* longer than about 9.5 ps.
vgrid_p0    grid_p0    0 PULSE(0 1 0.3u    18p 18p 18p 54p 93)
vgrid_rest  grid_rest  0 PULSE(0 1 0.5u    18p 18p 18p 54p 185)
vgrid_wake  grid_wake  0 PULSE(0 1 0.7u    18p 18p 18p 54p 93)
vgrid_f1    grid_f1    0 PULSE(0 1 1.2u    18p 18p 18p 54p 185)
vgrid_w1    grid_w1    0 PULSE(0 1 1.4u    18p 18p 18p 54p 93)
vgrid_f2    grid_f2    0 PULSE(0 1 1.9u    18p 18p 18p 54p 185)
vgrid_f3    grid_f3    0 PULSE(0 1 2.0997u 18p 18p 18p 54p 93)
vgrid_end   grid_end   0 PULSE(0 1 2.6u    18p 18p 18p 54p 93)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(en) v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

tran 1n 2.63u
let hit_out = v(hit)
let en_in = v(en)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt hit_out en_in sensor
.endc
.end
