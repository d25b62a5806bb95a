standby: supply current with EN low
* ============================================================================
* standby.sp    Supply current of the sleeping channel
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 0
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save i(vdda)
* Leakage, averaged once the transient start has passed
tran 10n 2u
meas tran idd_avg avg i(vdda) from=1u to=2u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
