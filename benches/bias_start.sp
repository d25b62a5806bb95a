bias_start: discriminator tail unit current after a supply ramp from 0 V
* ============================================================================
* bias_start.sp    Bias block start-up on a supply ramp
* ============================================================================

.param speed=1 t_ramp=2u

* ----------------------------------------------------------------------------
* Supply ramp from 0 V, SLEEP low and SPEED through kit buffers
* ----------------------------------------------------------------------------

vdda   vdda        0 PWL(0 0 {t_ramp} {vdd})
vsleep sleep_drive 0 0
vspeed speed_drive 0 PWL(0 0 {t_ramp} {speed*vdd})

xsleep_buffer sleep_drive 0 0 vdda vdda sleep sky130_fd_sc_hd__buf_2
xspeed_buffer speed_drive 0 0 vdda vdda speed sky130_fd_sc_hd__buf_2

xdut vdda 0 sleep speed vbp_tia vbp_tia4 vcas vbn vbp bias

* ----------------------------------------------------------------------------
* Next stages on every line
* ----------------------------------------------------------------------------

* TIA loads, and the cascode with its source and drain on VSS, so that VCAS
* carries its whole gate area
xtia_static  0 vbp_tia  vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xtia_load    0 vbp_tia4 vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xtia_cascode 0 vcas     0    0    sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* Follower sink
xsink vdda vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28

* Discriminator tails with the fast-mode units, and one more tail unit whose current is the figure
xtail1 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xtail2 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtail3 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xtail_fast 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=200 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
xunit  unit_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit  unit_drain 0 0

.control
save v(vbp) v(vbn) v(vdda) i(vunit)
tran 5n 4u
meas tran tail_ua avg i(vunit) from=3.5u to=4u
let tail_unit_ua = tail_ua * 1e6
meas tran vbn_v avg v(vbn) from=3.5u to=4u
print tail_unit_ua vbn_v
.endc
.end
