* ============================================================================
* drivers.spice    Control drivers, threshold DAC and HIT load of every bench
* ============================================================================

* EN and SPEED through kit buffers
xen_buffer    en_drive    0 0 vddb vddb en    sky130_fd_sc_hd__buf_2
xspeed_buffer speed_drive 0 0 vddb vddb speed sky130_fd_sc_hd__buf_2
xcal_buffer   cal_drive   0 0 vddb vddb cal   sky130_fd_sc_hd__buf_2

* Threshold DAC output, 10 kOhm and 1 pF
xdac_r vth_dac vth 0 sky130_fd_pr__res_high_po w=0.69 l=19.4
xdac_c vth 0       sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* Test-pulse DAC output, the same
xcal_r vcal_dac vcal 0 sky130_fd_pr__res_high_po w=0.69 l=19.4
xcal_c vcal 0        sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* HIT load, a flip-flop clock pin and 20 fF
xflop hit 0 0 0 vddb vddb flop_q sky130_fd_sc_hd__dfxtp_1
chit  hit 0 20f
