tia_peak: TIA output peak on an 11 fC pulse, follower input as its load
* ============================================================================
* tia_peak.sp    TIA output peak on an 11 fC pulse
* ============================================================================

.param speed=1 t_pulse=20n
.param r_vbp=45 r_vcas=52 r_vbn_fast=60 r_vbn_slow=180

vdd   vdd   0 {vdd}
vsleep sleep 0 0

* ----------------------------------------------------------------------------
* Bias lines, one diode-connected unit each, fed through kit resistors at
* about the bias block's currents
* ----------------------------------------------------------------------------

* VBP and VBP4, half-width load units at about 20 uA
xr_vbp    vbp   0    0 sky130_fd_pr__res_high_po W=0.35 L={r_vbp}
xvbp      vbp   vbp  vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xr_vbp4   vbp4  0    0 sky130_fd_pr__res_high_po W=0.35 L={r_vbp}
xvbp4     vbp4  vbp4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* VBP4 is parked at VDD in slow mode, as the bias block does
vfast     fast_drive 0 {speed*vdd}
xfast     fast_drive 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xpark     vbp4  fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCAS, cascode replica at 1/50 with its source resistor
xr_vcas   vdd   vcas 0 sky130_fd_pr__res_high_po W=0.35 L={r_vcas}
xvcas     vcas  vcas vcas_r 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvcas    0     vcas_r 0 sky130_fd_pr__res_high_po W=1 L=30

* VBN for the follower sink, four units at about 5 uA fast and 1.7 uA slow
xr_vbn    vdd   vbn  0 sky130_fd_pr__res_high_po W=0.35 L={speed > 0.5 ? r_vbn_fast : r_vbn_slow}
xvbn      vbn   vbn  0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ----------------------------------------------------------------------------
* TIA with its feedback end on the pad, and the follower input device as load
* ----------------------------------------------------------------------------

cpad      in    0 120f
isensor   in    0 PULSE(0 15u {t_pulse} 455p 1010p 1p 1)

xdut      vdd 0 in in tout vbp vbp4 vcas sleep tia

xfollow   vdd   tout fout 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsink     fout  vbn  0    0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28

.control
save v(tout) v(in)
op
print @m.xvbp.msky130_fd_pr__pfet_01v8[id] @m.xvcas.msky130_fd_pr__nfet_01v8[id] @m.xvbn.msky130_fd_pr__nfet_01v8[id]
tran 2p 40n
meas tran tout_base avg v(tout) from=14n to=19n
meas tran tout_top  max v(tout) from=20n to=35n
let tout_peak_mv = (tout_top - tout_base) * 1e3
let tout_base_v  = tout_base
print tout_peak_mv tout_base_v
.endc
.end
