follower_gain: small-signal gain of the follower alone, IN to OUT
* ============================================================================
* follower_gain.sp    Follower gain and bandwidth on the disc load
* ============================================================================

.param speed=1 units={speed > 0.5 ? 4 : 6} r_line={speed > 0.5 ? 60 : 120} vin_level=0.8

* ----------------------------------------------------------------------------
* Supply, input and bias
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}

* TIA output level through a 1.4 kOhm kit resistor
vsource source 0 {vin_level} ac 1
xr_source source in 0 sky130_fd_pr__res_high_po w=0.69 l=1.8

* VBN diode of four units fed about 20 uA in fast mode and six fed about
* 10 uA in slow mode through a kit resistor, for 5 uA and 1.7 uA a sink unit
* as the bias block sets them
xr_line vdda vbn 0 sky130_fd_pr__res_high_po W=0.35 L={r_line}
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={4*units} l=1 nf={units}
+ ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}

* ----------------------------------------------------------------------------
* Follower loaded by the disc input pair's gates (50 fF) and the wire (10 fF)
* ----------------------------------------------------------------------------

xdut vdda 0 in out vbn follower
xc_disc out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_wire out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save v(in) v(out) v(vbn) v(source)

op
let vin_dc = v(in)
let vout_dc = v(out)
let vbn_dc = v(vbn)
print vin_dc vout_dc vbn_dc

ac dec 20 1k 100G
let ratio = vm(out) / vm(in)
meas ac gain find ratio at=1k
let corner_gain = gain / sqrt(2)
meas ac bw_hz when ratio=corner_gain fall=1
let bw_ghz = bw_hz / 1e9
print gain bw_ghz
.endc
.end
