noise: share of each block in the FOUT noise power
* ============================================================================
* noise.sp    FOUT noise power by block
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
isensor sensor_in 0 DC 0 AC 1
vsense  in        sensor_in 0

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(xdut.xopen.fout)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset

* Integrated noise of every device, 100 kHz to 10 GHz
noise v(xdut.xopen.fout) isensor dec 20 100k 10g 1
setplot noise2
print all > noise_devices.txt
.endc
.end
