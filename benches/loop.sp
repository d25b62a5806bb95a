loop: TIA loop gain by double injection between FB and IN
* ============================================================================
* loop.sp    TIA loop gain, probe between FB and IN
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

* Series probe positive at IN, shunt probe into IN
xdut   vdda 0 in fb en speed vth cal vcal hit channel_open
vprobe in fb DC 0 AC 0
iprobe 0  in DC 0 AC 0

.control
save v(in) v(fb) i(vprobe) v(xdut.fout)

* Threshold 20 mV above the baseline
op
let baseline = v(xdut.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
reset
set wr_singlescale
set wr_vecnames

* Voltage injection
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10k 100g
let v_in = v(in)
let v_fb = v(fb)
wrdata loop_voltage.txt v_in v_fb

* Current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10k 100g
let i_probe = i(vprobe)
wrdata loop_current.txt i_probe
.endc
.end
