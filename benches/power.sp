power: supply power of the enabled channel at rest
* ============================================================================
* power.sp    Supply power of the enabled, idle channel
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

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(xdut.xopen.fout) v(vdda) i(vdda)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

* Idle current, averaged once the transient start has passed
tran 10n 2u
meas tran idd_avg avg i(vdda) from=1u to=2u
meas tran supply_v avg v(vdda) from=1u to=2u
let idd_ma = -idd_avg * 1e3
let power_mw = -idd_avg * supply_v * 1e3
print idd_ma power_mw
.endc
.end
