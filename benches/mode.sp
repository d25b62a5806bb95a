mode: SPEED toggled with EN high, VTH written at its deadline
* ============================================================================
* mode.sp    SPEED edges with EN high, VTH at its deadline
* ============================================================================
.include fixture.spice

* The threshold of each mode is written vth_deadline after its SPEED edge.
* mode_probe = 1 puts the channel in the other mode, to find that baseline.
.param speed=1 vth_level=0.3 vth_other=0.3 vth_deadline=20n mode_probe=0
.param first_edge=200n second_edge=1000n

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 PWL(0 {abs(speed-mode_probe)*vdd}
+                        {first_edge}  {abs(speed-mode_probe)*vdd} {first_edge+100p}  {(1-speed)*vdd}
+                        {second_edge} {(1-speed)*vdd}             {second_edge+100p} {speed*vdd})
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 PWL(0 {vth_level}
+                        {first_edge+vth_deadline}  {vth_level} {first_edge+vth_deadline+100p}  {vth_other}
+                        {second_edge+vth_deadline} {vth_other} {second_edge+vth_deadline+100p} {vth_level})

* One 11 fC pulse before the first edge and 400 ns after each edge, and a
* 40 fC pulse in flight 0.3 ns before each edge
isensor sensor_in 0 PWL(0 0
+                100n     0 100.455n     15u      101.465n     0
+                {first_edge-0.3n}  0 {first_edge+0.155n}  54.545u {first_edge+1.165n}  0
+                600n     0 600.455n     15u      601.465n     0
+                {second_edge-0.3n} 0 {second_edge+0.155n} 54.545u {second_edge+1.165n} 0
+                1400n    0 1400.455n    15u      1401.465n    0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 3 ns from each 11 fC
* pulse and over 10 ns from each SPEED edge. ngspice restarts at a tenth of
* the gap after each breakpoint and doubles, so no step there is longer than
* about 9.5 ps.
vgrid_first  grid_first  0 PULSE(0 1 100n  18p 18p 18p 54p 56)
vgrid_second grid_second 0 PULSE(0 1 600n  18p 18p 18p 54p 56)
vgrid_third  grid_third  0 PULSE(0 1 1400n 18p 18p 18p 54p 56)
vgrid_edge1  grid_edge1  0 PULSE(0 1 {first_edge-0.5n}  18p 18p 18p 54p 185)
vgrid_edge2  grid_edge2  0 PULSE(0 1 {second_edge-0.5n} 18p 18p 18p 54p 185)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(vth) v(speed) v(xdut.xopen.fout) v(xdut.xopen.arm) v(xdut.xopen.fast) i(vsense)

* Threshold of the starting mode
op
let base_start = v(xdut.xopen.fout)
let vth_start = base_start + 0.02
print base_start
alterparam vth_level = $&vth_start
alterparam mode_probe = 1
reset

* Threshold of the other mode
op
let base_other = v(xdut.xopen.fout)
let vth_changed = base_other + 0.02
print base_other
alterparam vth_other = $&vth_changed
alterparam mode_probe = 0
reset

tran 1n 1.5u
let hit_out = v(hit)
let sensor = i(vsense)
let speed_in = v(speed)
let arm = v(xdut.xopen.arm)
let fast = v(xdut.xopen.fast)
set wr_singlescale
set wr_vecnames
wrdata mode.txt hit_out sensor speed_in arm fast
.endc
.end
