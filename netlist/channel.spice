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

* The wire estimates that stood here are gone. The channel drawn whole is
* extracted with its real wires, and LVS refuses ideal capacitors.
.ends channel_open
