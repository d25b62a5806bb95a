* ============================================================================
* channel.spice    Timing channel, upper level
* ============================================================================

* ----------------------------------------------------------------------------
* Channel: the feedback end of the TIA joined to the pad
* ----------------------------------------------------------------------------
.subckt channel VDD VSS IN EN SPEED VTH CAL VCAL HIT
xopen VDD VSS IN IN EN SPEED VTH CAL VCAL HIT channel_open
.ends channel

* ----------------------------------------------------------------------------
* Channel with the TIA loop open between FB and IN, for the loop bench
* ----------------------------------------------------------------------------
.subckt channel_open VDD VSS IN FB EN SPEED VTH CAL VCAL HIT
xwake     VDD VSS EN SPEED SLEEP ARM FAST                     wake
xbias     VDD VSS SLEEP SPEED VBP_TIA VBP_TIA4 VCAS VBN VBP   bias
xtia      VDD VSS IN FB TOUT VBP_TIA VBP_TIA4 VCAS SLEEP      tia
xfollower VDD VSS TOUT FOUT VBN                               follower
xdisc     VDD VSS FOUT VTH VBP FAST ARM HIT                   disc
xinject   VDD VSS IN CAL VCAL                                 inject

* wire estimates between blocks
cw_tout     TOUT     VSS 5f
cw_fout     FOUT     VSS 10f
cw_vbp_tia  VBP_TIA  VSS 20f
cw_vbp_tia4 VBP_TIA4 VSS 20f
cw_vcas     VCAS     VSS 15f
cw_vbn      VBN      VSS 20f
cw_vbp      VBP      VSS 15f
cw_sleep    SLEEP    VSS 20f
cw_arm      ARM      VSS 10f
cw_fast     FAST     VSS 10f
cw_vth      VTH      VSS 10f
cw_hit      HIT      VSS 5f
cw_cal      CAL      VSS 10f
cw_vcal     VCAL     VSS 10f
.ends channel_open
