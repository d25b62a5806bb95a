wake: EN rise, then an 11 fC pulse every period
* ============================================================================
* wake.sp    Wake-up train, settled train and quiet runs
* ============================================================================
.include fixture.spice

* awake = 1 holds EN high from the start (the settled run); period = 1 gives one pulse.
.param speed=1 vth_level=0.3 awake=0 en_at=20n first_pulse=25n period=25n stop=1.54u
.param en_before=1

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
vspeed speed_drive 0 {speed*vdd}
ven    en_drive    0 PWL(0 {max(awake,en_before)*vdd} {en_at} {max(awake,en_before)*vdd} {en_at+100p} {vdd})
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}
isensor sensor_in 0 PULSE(0 15u {en_at+first_pulse} 455p 1010p 1p {period})
vsense  in        sensor_in 0

xdut vdda 0 in en speed vth cal vcal hit channel

.tran 1n {stop}

.control
save v(hit) v(xdut.xopen.fout) i(vsense)

* Threshold 20 mV above the awake baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
alterparam en_before = 0
reset

run
let hit_out = v(hit)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata wake.txt hit_out sensor
.endc
.end
