testpulse: test pulses through CINJ at rest and with sensor pulses in flight
* ============================================================================
* testpulse.sp    Test pulses and CAL edges at rest and in flight
* ============================================================================
.include fixture.spice
.options sparse

* VCAL puts the charge on CINJ's drawn value (3.4 um square, 25.35 fF at tt).
* The in-flight edges come 1 ns into a sensor pulse, two return time
* constants after the fall at rest.
.param speed=1 vth_level=0.3 charge=11 cinj_drawn=25.35f
.param vcal_level={charge*1e-15/cinj_drawn}
.param t_sensor=100n t_rise=200n t_fall=300n t_flight=2.5u

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 PWL(0 0 {t_rise} 0 {t_rise+50p} {vdd} {t_fall} {vdd} {t_fall+50p} 0
+                        {t_flight+1n} 0 {t_flight+1.05n} {vdd} {t_flight+101n} {vdd} {t_flight+101.05n} 0)
vvcal  vcal_dac    0 {vcal_level}
vdac   vth_dac     0 {vth_level}

* ----------------------------------------------------------------------------
* Sensor pulses of the same charge
* ----------------------------------------------------------------------------

isensor sensor_in 0 PWL(0 0
+ {t_sensor}       0 {t_sensor+455p}       {15u*charge/11} {t_sensor+1465p}       0
+ {t_flight}       0 {t_flight+455p}       {15u*charge/11} {t_flight+1465p}       0
+ {t_flight+100n}  0 {t_flight+100.455n}   {15u*charge/11} {t_flight+101.465n}    0)
vsense  in        sensor_in 0

* Charge reference: a kit MIM of CINJ's drawn size stepped by VCAL with the
* first CAL rise, over 2 ns so that its current is a plateau that the step
* grid resolves. The MIM spreads by about 18 % over the cap corners.
xcref ref_top 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
vref  ref_top 0 PWL(0 0 {t_rise} 0 {t_rise+2n} {vcal_level})

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 18 ps over 5 ns from each
* sensor pulse and CAL edge. ngspice restarts at a tenth of the gap after each
* breakpoint and doubles, so no step there is longer than about 9.5 ps.
vgrid_sensor grid_sensor 0 PULSE(0 1 {t_sensor}      18p 18p 18p 54p 93)
vgrid_rise   grid_rise   0 PULSE(0 1 {t_rise}        18p 18p 18p 54p 93)
vgrid_fall   grid_fall   0 PULSE(0 1 {t_fall}        18p 18p 18p 54p 93)
vgrid_flight grid_flight 0 PULSE(0 1 {t_flight}      18p 18p 18p 54p 93)
vgrid_late   grid_late   0 PULSE(0 1 {t_flight+100n} 18p 18p 18p 54p 93)

xdut vdda 0 in en speed vth cal vcal hit channel

.control
* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

* A device's current saved before the reset would read its operating point throughout.
save v(hit) v(vth) v(cal) v(vcal) v(xdut.xopen.fout) i(vsense) i(vref) CINJ_SAVES

tran 5n STOP_TIME
let hit_out = v(hit)
let fout = v(xdut.xopen.fout)
let vth_in = v(vth)
let cal_in = v(cal)
let vcal_in = v(vcal)
let sensor = i(vsense)
let ref_current = -i(vref)
let cinj_current = CINJ_CURRENT
set wr_singlescale
set wr_vecnames
wrdata testpulse.txt hit_out fout vth_in cal_in vcal_in sensor cinj_current ref_current
.endc
.end
