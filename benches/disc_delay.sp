disc_delay: discriminator delay from INP crossing INN to OUT rising, INP ramped at 0.1 mV/ps
* ============================================================================
* disc_delay.sp    Discriminator delay on a 0.1 mV/ps input ramp
* ============================================================================
.include drivers.spice

* INN sits 20 mV above the FOUT baseline of each mode, and INP rests 20 mV below it
.param speed=1 vth_level={0.16 + 0.04*speed} t_ramp=2n

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vdac   vth_dac     0 {vth_level}

* INP from 20 mV below INN to 30 mV above it in 500 ps, through about the
* follower's output resistance and with FOUT's wire
vinp   inp_drive   0 PWL(0 {vth_level-0.02} {t_ramp} {vth_level-0.02} {t_ramp+500p} {vth_level+0.03})
xr_inp inp_drive inp sky130_fd_pr__res_generic_po w=1 l=5.9
xc_inp inp 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* VBP from a diode of two tail units fed about 20 uA, as in the bias block
xvbp   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xr_vbp vbp 0 0 sky130_fd_pr__res_high_po w=0.35 l=24

* Breakpoints every 10 ps over the ramp and the edge, from a source that
* drives nothing
vgrid step_grid 0 PULSE(0 1 {t_ramp-0.2n} 10p 10p 10p 30p 60)

* FAST from the SPEED buffer, ARM from the EN buffer, OUT into the HIT load
xdut vdda 0 inp vth vbp speed en hit disc

.control
save v(inp) v(vth) v(hit) v(vdda)
tran 1p 5n
let overdrive = v(inp) - v(vth)
let hit_level = v(hit) / v(vdda)
meas tran t_cross when overdrive=0 rise=1
meas tran t_out when hit_level=0.5 rise=1
let disc_delay_ps = (t_out - t_cross) * 1e12
print disc_delay_ps
.endc
.end
