offset: threshold at which HIT flips, less the FOUT baseline
* ============================================================================
* offset.sp    Trip-point search of VTH round the FOUT baseline
* ============================================================================
.include fixture.spice

* Most samples need gmin stepping at every operating point of the search, so
* the plain Newton attempt before it is skipped. The trip points are the same.
.options noopiter

.param speed=1 vth_level=0.3

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

xdut vdda 0 in en speed vth cal vcal hit channel

.control
save v(hit) v(vth) v(vdda) v(xdut.xopen.fout)
set wr_singlescale
set wr_vecnames
set appendwrite

* Search state lives in the const plot, which outlasts each op
let baseline = 0
let half = 0
let low = 0
let high = 0
let point = 0
let step = 0

op
let baseline = v(xdut.xopen.fout)
let half = v(vdda) / 2
print baseline

* Both ends of a 60 mV window first, then 8 halvings to 234 uV; every point
* is written, so the flip is judged from the table alone. An offset outside
* the window, six sigma of the limit, leaves the search unclosed and the run
* fails.
let low = baseline - 0.03
let high = baseline + 0.03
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
  let fout = v(xdut.xopen.fout)
  wrdata offset.txt vth_in hit_out fout
  if step > 1
    if hit_out > half
      let low = point
    else
      let high = point
    end
  end
  let step = step + 1
end
.endc
.end
