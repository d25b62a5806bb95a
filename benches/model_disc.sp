model_disc: discriminator offset, rise and fall delays against overdrive, fed through the follower
* ============================================================================
* model_disc.sp    Discriminator offset, rise and fall delays behind the follower
* ============================================================================
* Run by lla.model_bench, which writes model_pulses.spice into the run folder: the source
* vtout, TOUT pulses of the channel model at 8 to 140 mV over VTH, resting at tout_rest, 77 ns long.
.include ../netlist/channel.spice
.include drivers.spice
.include model_pulses.spice

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vdac   vth_dac     0 {vth_level}

* TOUT through about the TIA's output resistance in the band (70 to 400 Ohm)
xr_tia tout_drive tout sky130_fd_pr__res_generic_po w=1 l=2

xwake     vdda 0 en speed sleep arm fast                         wake
xbias     vdda 0 sleep speed vbp_tia vbp_tia4 vcas vbn vbp       bias
xfollower vdda 0 tout fout vbn                                   follower
xdisc     vdda 0 fout vth vbp fast arm hit                       disc

* Wire estimates of the channel
cw_fout fout 0 10f
cw_vbn  vbn  0 20f
cw_vbp  vbp  0 15f
cw_arm  arm  0 10f
cw_fast fast 0 10f
cw_vth  vth  0 10f

.control
save v(hit) v(vth) v(fout) v(tout_drive) v(vdda)
set wr_singlescale
set wr_vecnames

* Offset: a trip-point search of VTH in a window 16 mV either side of the FOUT
* rest level, both ends first, then halvings to 0.125 mV. The nominal offset
* reaches +9.6 mV at ff_hot in fast mode.
let fout_rest = 0
let half = 0
let low = 0
let high = 0
let point = 0
let step = 0
op
let fout_rest = v(fout)
let half = v(vdda) / 2
let vth_set = fout_rest + 0.02
set vth_value = $&vth_set
print fout_rest
let low = fout_rest - 0.016
let high = fout_rest + 0.016
set appendwrite
while step < 10
  if step = 0
    let point = low
  else
    if step = 1
      let point = high
    else
      let point = (low + high) / 2
    end
  end
  alter vdac dc = $&point
  op
  let vth_in = v(vth)
  let hit_out = v(hit)
  let fout = v(fout)
  wrdata model_offset.txt vth_in hit_out fout
  if step > 1
    if hit_out > half
      let low = point
    else
      let high = point
    end
  end
  let step = step + 1
end
unset appendwrite

* Delays: the pulse train with VTH 20 mV above the rest level. The source has a point
* every 10 ps over each edge and peak, and each point is a breakpoint of the run, so
* the step is held to 10 ps there and to 100 ps over the tails. HIT's fall comes
* 0.9 to 1.2 ns after FOUT's, on the tail, where ngspice's own error control holds
* the step to 25 to 50 ps. Against a 10 ps grid there, that moves the fall delay by
* 4 ps at most (tt), and the finer grid would lengthen the model bench by a third.
alterparam vth_level = $vth_value
reset
tran 100p 77n
let hit_out = v(hit)
let fout = v(fout)
let vth_in = v(vth)
let tout = v(tout_drive)
wrdata model_disc.txt hit_out fout vth_in tout
.endc
.end
