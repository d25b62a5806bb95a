wake_settle: SETTLE length and supply trip, outputs on their next stages
* ============================================================================
* wake_settle.sp    SETTLE length and supply trip of the wake block
* ============================================================================

.param speed=1 en_at=20n en_start=0 supply_start={vdd} ramp=100u

* Supplies held, or ramped up over the time ramp and down again
vdda   vdda        0 PWL(0 {supply_start} {ramp} {vdd} {2*ramp} {supply_start})
vddb   vddb        0 PWL(0 {supply_start} {ramp} {vdd} {2*ramp} {supply_start})
ven    en_drive    0 PWL(0 {en_start} {en_at} {en_start} {en_at+100p} {vdd})
vspeed speed_drive 0 {speed*vdd}

* EN and SPEED through kit buffers
xen_buffer    en_drive    0 0 vddb vddb en    sky130_fd_sc_hd__buf_2
xspeed_buffer speed_drive 0 0 vddb vddb speed sky130_fd_sc_hd__buf_2

xdut vdda 0 en speed sleep arm fast wake

* ----------------------------------------------------------------------------
* Next stages, kit gates of 100 fF on SLEEP and 20 fF on ARM and FAST
* ----------------------------------------------------------------------------

xsleep_n 0    sleep 0    0    sky130_fd_pr__nfet_01v8 W=8  L=1   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsleep_p vdda sleep vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=1   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
xarm_n   0    arm   0    0    sky130_fd_pr__nfet_01v8 W=3  L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
xarm_p   vdda arm   vdda vdda sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xfast_n  0    fast  0    0    sky130_fd_pr__nfet_01v8 W=3  L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
xfast_p  vdda fast  vdda vdda sky130_fd_pr__pfet_01v8 W=4  L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

.control
save v(en) v(arm) v(vdda)

* SETTLE: EN rises at full supply. No step grid is needed. A 20 ps maximum
* step moves the figure by 0.03 ns.
tran 0.1n 300n
let half = mean(v(vdda)) / 2
let supply_top = mean(v(vdda))
let from_time = 100e-6 * 0.6 / supply_top
set from_value = $&from_time
meas tran settle trig v(en) val=$&half rise=1 targ v(arm) val=$&half rise=1
let settle_ns = settle * 1e9
print settle_ns

* Supply trip: EN follows the supply up over 100 us and down again. ARM is
* judged against half the supply from 0.6 V up, where the kit buffer drives EN.
alterparam supply_start = 0
alterparam en_start = $&supply_top
reset
tran 20n 200u
let half_supply = v(vdda) / 2
meas tran arm_up when v(arm)=half_supply rise=1 from=$from_value
meas tran arm_down when v(arm)=half_supply fall=last
meas tran trip_rise_v find v(vdda) at=arm_up
meas tran trip_fall_v find v(vdda) at=arm_down
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3
print trip_rise_v trip_fall_v hysteresis_mv
.endc
.end
