v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bias.sch    Constant-gm reference and bias lines
================================================================} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=SLEEP}
C {ipin.sym} 40 -210 0 0 {name=p4 lab=SPEED}
C {opin.sym} 40 -180 0 0 {name=p5 lab=VBP_TIA}
C {opin.sym} 40 -150 0 0 {name=p6 lab=VBP_TIA4}
C {opin.sym} 40 -120 0 0 {name=p7 lab=VCAS}
C {opin.sym} 40 -90 0 0 {name=p8 lab=VBN}
C {opin.sym} 40 -60 0 0 {name=p9 lab=VBP}
T {Control logic} 360 -400 0 0 0.25 0.25 {}
T {fast = SPEED and not SLEEP} 1400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MLS1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l1 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 380 -300 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MLS2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l5 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 380 -180 0 0 {name=l6 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l9 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 620 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MLP2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l13 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 580 -180 0 0 {name=l14 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 620 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MLF1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l17 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 820 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MLF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l21 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 980 -300 0 0 {name=l22 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 1020 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MLF3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l25 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 780 -180 0 0 {name=l26 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 820 -150 0 1 {name=l27 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 820 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MLF4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l29 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 780 -60 0 0 {name=l30 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MLF5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l33 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MLF6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l37 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1180 -180 0 0 {name=l38 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Constant-gm core} -40 200 0 0 0.25 0.25 {}
T {K = 4, about 5.3 uA a branch at tt.
Every mirror uses 4 um fingers at L=0.5, so core and
mirrors share one model bin and the core nodes stay small
(the core settles in about 20 ns after a wake).} -40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l41 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -20 300 0 0 {name=l42 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 20 270 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l45 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 180 300 0 0 {name=l46 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 220 270 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MC3 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l49 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -20 450 0 0 {name=l50 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 20 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MC4 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l53 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 180 450 0 0 {name=l54 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 220 480 0 1 {name=l55 sig_type=std_logic lab=core_r}
C {lab_pin.sym} 220 450 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 600 0 0 {name=RC1 W=1 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 570 0 1 {name=l57 sig_type=std_logic lab=core_r}
C {lab_pin.sym} 220 630 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 600 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l60 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 380 300 0 0 {name=l61 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 420 270 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MC6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l64 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 380 450 0 0 {name=l65 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {Start-up} 560 200 0 0 0.25 0.25 {}
T {kick = nor(nmirror, SLEEP) pulls pmirror low while the core is off.
MS2 is long to hold the sense current to 0.2 uA at tt
(0.34 uA at ff 85 C) once the core runs.} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l68 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 580 300 0 0 {name=l69 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 620 270 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l72 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 450 0 0 {name=l73 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 620 420 0 1 {name=l74 sig_type=std_logic lab=kick_p}
C {lab_pin.sym} 620 450 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l76 sig_type=std_logic lab=kick}
C {lab_pin.sym} 780 300 0 0 {name=l77 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 820 330 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l80 sig_type=std_logic lab=kick}
C {lab_pin.sym} 780 450 0 0 {name=l81 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 820 480 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l84 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 980 300 0 0 {name=l85 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 330 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {VBN line} -40 1100 0 0 0.25 0.25 {}
T {Four diode units at 20 uA in fast mode, six at 10 uA in slow mode,
so the line scales 3:1 and the follower keeps a third of its current.
The fast finger MN2 is switched at its gate, because a series switch
in the source costs about 10 % of a weak-inversion mirror current.} -40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MN1 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l89 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 20 1170 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MN2 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 1200 0 0 {name=l93 sig_type=std_logic lab=pmirror_fast}
C {lab_pin.sym} 220 1170 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l96 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 380 1050 0 0 {name=l97 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 420 1080 0 1 {name=l98 sig_type=std_logic lab=pmirror_fast}
C {lab_pin.sym} 420 1050 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1080 0 1 {name=l100 sig_type=std_logic lab=pmirror_fast}
C {lab_pin.sym} 580 1050 0 0 {name=l101 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 620 1020 0 1 {name=l102 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 620 1050 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l104 sig_type=std_logic lab=pmirror_fast}
C {lab_pin.sym} 580 900 0 0 {name=l105 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 620 870 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 900 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MN4 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 1350 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1380 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MN5 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l112 sig_type=std_logic lab=vbn_slow}
C {lab_pin.sym} 180 1500 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 1530 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l116 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 1350 0 0 {name=l117 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 220 1380 0 1 {name=l118 sig_type=std_logic lab=vbn_slow}
C {lab_pin.sym} 220 1350 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l120 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 1350 0 0 {name=l121 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 1380 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1350 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {VBP line} 660 1100 0 0 0.25 0.25 {}
T {Two units at 20 uA in both modes. The discriminator
keeps its current in slow mode, since at a fifth of it
a 1 ns pulse 30 mV over the threshold is missed.} 660 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MP1 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1230 0 1 {name=l124 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 1200 0 0 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1170 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1200 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1350 0 0 {name=MP4 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1320 0 1 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 1350 0 0 {name=l137 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 720 1380 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1350 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MP5 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l140 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 1500 0 0 {name=l141 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 720 1530 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1500 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 1 {name=l156 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1080 1200 0 0 {name=l157 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 1120 1170 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1200 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {VBP_TIA and VBP_TIA4 lines} 1360 1100 0 0 0.25 0.25 {}
T {MT1 is a half-width unit at 20 uA, which gives 40 uA in each W=5 unit.
VBP_TIA4 follows through MT4/MT5 in fast mode and MT6 parks it
at VDD in slow mode and in sleep.} 1360 1450 0 0 0.2 0.2 {}
T {Line filters
The reference noise reached FOUT through the 1:50 mirror
as half of its noise power. RF1 with the five-unit group
(about 100 fF) and RF4 with the twenty-unit group (about
370 fF) put both poles near 20 MHz, and add about 35 ns
of settling, still inside SETTLE.} 1360 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=RF1 W=0.35 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l300 sig_type=std_logic lab=vbp_tia_ref}
C {lab_pin.sym} 1600 1530 0 0 {name=l301 sig_type=std_logic lab=VBP_TIA}
C {lab_pin.sym} 1580 1500 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=RF4 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l303 sig_type=std_logic lab=vbp_tia_ref}
C {lab_pin.sym} 1800 1530 0 0 {name=l304 sig_type=std_logic lab=vbp_tia4_filtered}
C {lab_pin.sym} 1780 1500 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MT1 L=0.35 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l160 sig_type=std_logic lab=vbp_tia_ref}
C {lab_pin.sym} 1380 1200 0 0 {name=l161 sig_type=std_logic lab=vbp_tia_ref}
C {lab_pin.sym} 1420 1170 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=MT2 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 1 {name=l164 sig_type=std_logic lab=vbp_tia_ref}
C {lab_pin.sym} 1380 1350 0 0 {name=l165 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 1420 1380 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1350 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l168 sig_type=std_logic lab=VBP_TIA}
C {lab_pin.sym} 1580 1200 0 0 {name=l169 sig_type=std_logic lab=sleep_b}
C {lab_pin.sym} 1620 1170 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1200 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=MT4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l172 sig_type=std_logic lab=vbp_tia4_filtered}
C {lab_pin.sym} 1780 1350 0 0 {name=l173 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1820 1380 0 1 {name=l174 sig_type=std_logic lab=VBP_TIA4}
C {lab_pin.sym} 1820 1350 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1350 0 0 {name=MT5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1380 0 1 {name=l176 sig_type=std_logic lab=VBP_TIA4}
C {lab_pin.sym} 1980 1350 0 0 {name=l177 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 2020 1320 0 1 {name=l178 sig_type=std_logic lab=vbp_tia4_filtered}
C {lab_pin.sym} 2020 1350 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MT6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l180 sig_type=std_logic lab=VBP_TIA4}
C {lab_pin.sym} 1980 1200 0 0 {name=l181 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2020 1170 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {VCAS line} 2260 1100 0 0 0.25 0.25 {}
T {MK2 replicates the TIA cascode at 1/50 width and 1/50 of 1 mA.
RK1 adds about 0.2 V, which becomes the Vds of the TIA input device.} 2260 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1200 0 0 {name=MK1 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 1 {name=l184 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2280 1200 0 0 {name=l185 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 2320 1170 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1200 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1350 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1320 0 1 {name=l188 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2280 1350 0 0 {name=l189 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2320 1380 0 1 {name=l190 sig_type=std_logic lab=vcas_r}
C {lab_pin.sym} 2320 1350 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 1500 0 0 {name=RK1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1470 0 1 {name=l192 sig_type=std_logic lab=vcas_r}
C {lab_pin.sym} 2320 1530 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 1500 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1350 0 0 {name=MK3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1320 0 1 {name=l195 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2480 1350 0 0 {name=l196 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 2520 1380 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1350 0 1 {name=l198 sig_type=std_logic lab=VSS}
