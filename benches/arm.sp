arm: SPEED edge at the end of SETTLE with FOUT above VTH
* ============================================================================
* arm.sp    SPEED edge at the end of SETTLE, pulse in flight
* ============================================================================
.include fixture.spice

* The first run finds where ARM rises after EN. The next runs put a SPEED
* edge skew after that moment, with a pulse already over VTH.
.param speed=1 vth_level=0.3 en_before=1 en_at=20n
.param edge_at=1 skew=0 pulse_lead=1n

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 PWL(0 {en_before*vdd} {en_at} {en_before*vdd} {en_at+100p} {vdd})
vspeed speed_drive 0 PWL(0 {speed*vdd} {edge_at+skew} {speed*vdd} {edge_at+skew+100p} {(1-speed)*vdd})
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
* 40 fC, so that FOUT stays over VTH across every skew
isensor sensor_in 0 PULSE(0 {15u*40/11} {edge_at+skew-pulse_lead} 455p 1010p 1p 1)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so this source,
* tied to nothing else, puts a breakpoint every 18 ps over the edge. ngspice
* restarts at a tenth of the gap after each breakpoint and doubles, so no step
* there is longer than about 9.5 ps.
vgrid step_grid 0 PULSE(0 1 {edge_at+skew-pulse_lead-0.2n} 18p 18p 18p 54p 112)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(xdut.xopen.arm) v(xdut.xopen.fout) v(vth) v(vdda)

* Threshold 20 mV above the awake baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
alterparam en_before = 0
reset

* Where ARM first rises, on 100 ps steps to place the edge within the grid
tran 100p 260n
let half = mean(v(vdda)) / 2
meas tran arm_rise when v(xdut.xopen.arm)=$&half rise=1
let stop = arm_rise + 30n
set stop_time = $&stop
alterparam edge_at = $&arm_rise

* SPEED edges at and just after that moment
foreach lag -0.2n 0 0.3n 0.6n
  alterparam skew = $lag
  reset
  tran 1n $stop_time
  let arm = v(xdut.xopen.arm)
  let hit_out = v(hit)
  let fout = v(xdut.xopen.fout)
  let vth_in = v(vth)
  set wr_singlescale
  set wr_vecnames
  wrdata arm_{$lag}.txt arm hit_out fout vth_in
end
.endc
.end
