powerdown: EN edges at rest and with a pulse in flight, after a supply ramp with EN high
* ============================================================================
* powerdown.sp    EN falls and rises at rest and with pulses in flight
* ============================================================================
.include fixture.spice

.param speed=1 vth_level=0.3 supply_start={vdd}

* Supply and EN ramp together over 2 us, then EN falls at rest (3.5 us), falls
* 0.3 ns into a 40 fC pulse (5.5 us) and 0.8 ns into another (7.5 us), and
* rises 0.3 ns after a third has started (8.5 us)
vdda   vdda        0 PWL(0 {supply_start} 2u {vdd})
vddb   vddb        0 PWL(0 {supply_start} 2u {vdd})
vspeed speed_drive 0 PWL(0 {speed*supply_start} 2u {speed*vdd})
ven    en_drive    0 PWL(0 {supply_start} 2u {vdd}
+                        3.5u      {vdd} 3.5001u      0 4.5u 0 4.5001u {vdd}
+                        5.5003u   {vdd} 5.5004u      0 6.5u 0 6.5001u {vdd}
+                        7.5008u   {vdd} 7.5009u      0 8.5u 0 8.5001u {vdd})
vdac   vth_dac     0 {vth_level}

* 11 fC after the ramp and at the end, 40 fC round the EN edges
isensor sensor_in 0 PWL(0 0
+                3.0u     0 3.000455u     15u      3.001465u     0
+                5.5u     0 5.500455u     54.545u  5.501465u     0
+                7.5u     0 7.500455u     54.545u  7.501465u     0
+                8.4997u  0 8.500155u     54.545u  8.501165u     0
+                9.5u     0 9.500455u     15u      9.501465u     0)
vsense  in        sensor_in 0

* Step grid: ngspice has no maximum step for part of a run, so these sources,
* tied to nothing else, put a breakpoint every 100 ps over the ramp and every
* 10 ps over 30 ns from each EN edge and pulse
vgrid_ramp  grid_ramp  0 PULSE(0 1 0      10p 10p 90p 200p 15000)
vgrid_p0    grid_p0    0 PULSE(0 1 3.0u   10p 10p 10p 30p 1000)
vgrid_rest  grid_rest  0 PULSE(0 1 3.5u   10p 10p 10p 30p 1000)
vgrid_wake  grid_wake  0 PULSE(0 1 4.5u   10p 10p 10p 30p 1000)
vgrid_f1    grid_f1    0 PULSE(0 1 5.5u   10p 10p 10p 30p 1000)
vgrid_w1    grid_w1    0 PULSE(0 1 6.5u   10p 10p 10p 30p 1000)
vgrid_f2    grid_f2    0 PULSE(0 1 7.5u   10p 10p 10p 30p 1000)
vgrid_f3    grid_f3    0 PULSE(0 1 8.4997u 10p 10p 10p 30p 1000)
vgrid_end   grid_end   0 PULSE(0 1 9.5u   10p 10p 10p 30p 1000)

xdut vdda 0 in en speed vth hit channel

.control
save v(hit) v(en) i(vsense)

* Threshold 20 mV above the baseline, from the full supply
op
let baseline = v(xdut.xopen.fout)
let vth_set = baseline + 0.02
print baseline vth_set
alterparam vth_level = $&vth_set
alterparam supply_start = 0
reset

tran 1n 9.53u
let hit_out = v(hit)
let en_in = v(en)
let sensor = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt hit_out en_in sensor
.endc
.end
