inject_charge: injected charge, return time and static current of the test-pulse injector
* ============================================================================
* inject_charge.sp    Test-pulse charge, return and static current
* ============================================================================
.options sparse

.param vcal=1.0 cal_rise=20n cal_fall=420n

* ----------------------------------------------------------------------------
* Supplies, CAL and the VCAL DAC
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

vcal_drive  cal_drive 0 PWL(0 0 {cal_rise} 0 {cal_rise+100p} {vdd} {cal_fall} {vdd} {cal_fall+100p} 0)
xcal_buffer cal_drive 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2

* VCAL DAC output, 10 kOhm and 1 pF as for VTH
vdac   vcal_dac 0 {vcal}
xdac_r vcal_dac vcal 0 sky130_fd_pr__res_high_po w=0.69 l=19.4
xdac_c vcal     0    sky130_fd_pr__cap_mim_m3_1  w=22   l=22

* ----------------------------------------------------------------------------
* TIA-like input, the pad and about 1 kOhm to 0.7 V, sensed for the charge
* ----------------------------------------------------------------------------

cpad   in   0    120f
xr_in  in   load 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
vsense load rest 0
vrest  rest 0    0.7

xdut vdda 0 in cal vcal inject

* ----------------------------------------------------------------------------
* Reference MIM of CINJ's drawn size, stepped by VCAL at the CAL edge
* ----------------------------------------------------------------------------

vref_step  ref_drive 0 PWL(0 {vcal} {cal_rise} {vcal} {cal_rise+100p} 0)
xc_ref     ref_top ref_drive sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
vref_sense ref_top ref_load 0
xr_ref     ref_load 0 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

* ----------------------------------------------------------------------------
* Second injector for .noise, IN held by an ideal 0.7 V source
* ----------------------------------------------------------------------------

* The sensed current becomes a voltage through a 1 Ohm transresistance, so
* that .noise sees the injector's own devices and not the bench's 1 kOhm load.
vquiet_vdd  quiet_vdd  0 {vdd}
vquiet_cal  quiet_cal  0 0 ac 1
vquiet_vcal quiet_vcal 0 1.8
vquiet_in   quiet_in   quiet_rest 0
vquiet_rest quiet_rest 0 0.7
hquiet      quiet_out  0 vquiet_in 1
xquiet quiet_vdd 0 quiet_in quiet_cal quiet_vcal inject

* A kit resistor of Rf's drawn size, sensed the same way
vrf_sense rf_top 0 0
xrf       rf_top 0 0 sky130_fd_pr__res_high_po W=0.69 L=9.6
hrf       rf_out 0 vrf_sense 1

.csparam t_rise={cal_rise} t_fall={cal_fall} vdd_level={vdd}

.control

* Noise current into IN, 100 kHz to 1 GHz, with CAL low and with CAL high,
* as a share of the feedback resistor's own noise current in the same band
noise v(quiet_out) vquiet_cal dec 10 100k 1g 1
alter vquiet_cal dc = $&vdd_level
noise v(quiet_out) vquiet_cal dec 10 100k 1g 1
noise v(rf_out) vquiet_cal dec 10 100k 1g 1

save v(cal) v(xdut.inj) i(vsense) i(vref_sense) i(vdac) i(vdda)

* A 100 ps maximum step keeps the ratio of the two charges within 0.1 % of
* a 20 ps run, where a 1 ns step moved it by 0.4 %.
tran 0.1n 4.4u

* Charge out of IN, and out of the reference at the same edge
let t_from = t_rise - 1n
let t_to   = t_rise + 100n
meas tran q_in  integ i(vsense)     from=$&t_from to=$&t_to
meas tran q_ref integ i(vref_sense) from=$&t_from to=$&t_to
let charge_fc        = -q_in * 1e15
let charge_error_pct = (q_in / q_ref - 1) * 100

* Fall of INJ from 90 to 10 % of its rest level. The fall and return times
* read 0 where INJ never crosses, as with a dead pull-down.
let t_from = t_rise - 5n
meas tran inj_rest avg v(xdut.inj) from=10n to=$&t_from
let level_high = 0.9 * inj_rest
let level_low  = 0.1 * inj_rest
let inj_fall = 0
meas tran inj_fall trig v(xdut.inj) val=$&level_high fall=1 targ v(xdut.inj) val=$&level_low fall=1
let fall_ps = inj_fall * 1e12

* Static current with CAL high, from VCAL and VDD together
let t_from = t_rise + 200n
let t_to   = t_fall - 20n
meas tran i_cal avg i(vdac) from=$&t_from to=$&t_to
meas tran i_vdd avg i(vdda) from=$&t_from to=$&t_to
let static_ua = -(i_cal + i_vdd) * 1e6

* Return of INJ to 63 % of its rest level after CAL falls
let half         = vdd_level / 2
let return_level = inj_rest * (1 - exp(-1))
meas tran t_cal_fall when v(cal)=$&half fall=1
let t_return = 0
let return_us = 0
meas tran t_return   when v(xdut.inj)=$&return_level rise=1 td=$&t_fall
if t_return > 0
  let return_us = (t_return - t_cal_fall) * 1e6
end

let noise_rest_pct = 100 * (noise2.onoise_total / noise6.onoise_total)^2
let noise_cal_pct  = 100 * (noise4.onoise_total / noise6.onoise_total)^2

print charge_fc charge_error_pct fall_ps static_ua return_us noise_rest_pct noise_cal_pct
.endc
.end
