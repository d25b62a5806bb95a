startup: supply ramps of 100 us and 10 us with EN high, then EN dips of 50 ns, 200 ns and 2 us
* ============================================================================
* startup.sp    Slow and fast supply ramps, then three EN dips
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3 supply_start={vdd} ramp=100u

* Supplies ramp over the time ramp; EN follows them, then dips
vdda   vdda        0 PWL(0 {supply_start} {ramp} {vdd})
vddb   vddb        0 PWL(0 {supply_start} {ramp} {vdd})
vspeed speed_drive 0 PWL(0 {speed*supply_start} {ramp} {speed*vdd})
ven    en_drive    0 PWL(0 {supply_start} {ramp} {vdd}
+                        {ramp+1.2u} {vdd} {ramp+1.2001u} 0 {ramp+1.25u} 0 {ramp+1.2501u} {vdd}
+                        {ramp+2.5u} {vdd} {ramp+2.5001u} 0 {ramp+2.7u}  0 {ramp+2.7001u}  {vdd}
+                        {ramp+4.0u} {vdd} {ramp+4.0001u} 0 {ramp+6.0u}  0 {ramp+6.0001u}  {vdd})
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

* One 11 fC pulse a microsecond after each start
isensor sensor_in 0 PWL(0 0
+                {ramp+1.0u}  0 {ramp+1.000455u} 15u {ramp+1.001465u} 0
+                {ramp+2.25u} 0 {ramp+2.250455u} 15u {ramp+2.251465u} 0
+                {ramp+3.7u}  0 {ramp+3.700455u} 15u {ramp+3.701465u} 0
+                {ramp+7.0u}  0 {ramp+7.000455u} 15u {ramp+7.001465u} 0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 3 ns from each
* pulse. ngspice restarts at a tenth of the gap after each breakpoint and
* doubles, so no step there is longer than about 9.5 ps.
vgrid_ramp  grid_ramp  0 PULSE(0 1 {ramp+1.0u}  18p 18p 18p 54p 56)
vgrid_dip50 grid_dip50 0 PULSE(0 1 {ramp+2.25u} 18p 18p 18p 54p 56)
vgrid_dip2h grid_dip2h 0 PULSE(0 1 {ramp+3.7u}  18p 18p 18p 54p 56)
vgrid_dip2u grid_dip2u 0 PULSE(0 1 {ramp+7.0u}  18p 18p 18p 54p 56)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(en) v(xdut.xopen.fout) i(vdda) i(vsense)

* Threshold 20 mV above the baseline, from the full supply
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
alterparam supply_start = 0
reset

set wr_singlescale
set wr_vecnames

* 100 us ramp
tran 10n 107.1u
let hit_out = v(hit)
let en_in = v(en)
let supply_current = i(vdda)
let sensor = i(vsense)
wrdata startup.txt hit_out en_in supply_current sensor

* 10 us ramp up to its first pulse; the dips after it are the slow ramp's
alterparam ramp = 10u
reset
tran 10n 11.1u
let hit_out = v(hit)
let en_in = v(en)
let supply_current = i(vdda)
let sensor = i(vsense)
wrdata startup_10us.txt hit_out en_in supply_current sensor
.endc
.end
