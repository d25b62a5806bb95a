headroom: follower sink VDS less VDSAT at the idle operating point
* ============================================================================
* headroom.sp    Follower sink VDS less VDSAT
* ============================================================================
.include fixture.spice

* The sink's sizes, as drawn in the follower
.param sink_w=120 sink_l=1 sink_nf=30
.param speed=1 vth_level=0.3 replica_gate=0 replica_drain=0

vdda   vdda        0 {vdd}
vddb   vddb        0 {vdd}
ven    en_drive    0 {vdd}
vspeed speed_drive 0 {speed*vdd}
vcal   cal_drive   0 0
vvcal  vcal_dac    0 0
vdac   vth_dac     0 {vth_level}

xdut vdda 0 in en speed vth cal vcal hit channel

* Replica of the sink, set to its gate and drain voltages after the first op
vreplica_gate  replica_g 0 {replica_gate}
vreplica_drain replica_d 0 {replica_drain}
xreplica replica_d replica_g 0 0 sky130_fd_pr__nfet_01v8 w={sink_w} l={sink_l} nf={sink_nf}
+ ad={0.29*sink_w/sink_nf*(sink_nf/2)} as={0.29*sink_w/sink_nf*(sink_nf/2+1)}
+ pd={2*sink_w/sink_nf*(sink_nf/2)+0.58*sink_nf} ps={2*sink_w/sink_nf*(sink_nf/2+1)+0.58*sink_nf}

.control
save v(xdut.xopen.fout) v(xdut.xopen.vbn)
op
let fout = v(xdut.xopen.fout)
let vbn = v(xdut.xopen.vbn)
alterparam replica_gate = $&vbn
alterparam replica_drain = $&fout
reset
op
let vdsat = @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
let fout_mv = v(xdut.xopen.fout) * 1e3
let vbn_mv = v(xdut.xopen.vbn) * 1e3
let vdsat_mv = vdsat * 1e3
let headroom_mv = (v(xdut.xopen.fout) - vdsat) * 1e3
print fout_mv vbn_mv vdsat_mv headroom_mv
.endc
.end
