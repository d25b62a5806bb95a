v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wake.sch    Wake-up one-shot, supply detector, SLEEP and ARM
============================================================} -200 -560 0 0 0.4 0.4 {}
T {Every pfet has L=0.25 or longer, because L=0.15 pfets
leak about 40 nA per um at ff, 85 C.} 200 -400 0 0 0.2 0.2 {}
C {iopin.sym} -160 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=EN}
C {ipin.sym} -160 -270 0 0 {name=p4 lab=SPEED}
C {opin.sym} -100 -300 0 0 {name=p5 lab=SLEEP}
C {opin.sym} -100 -270 0 0 {name=p6 lab=ARM}
C {opin.sym} -100 -240 0 0 {name=p7 lab=FAST}
T {EN input and SLEEP} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -140 0 0 {name=MP_EN1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -110 0 1 {name=l2 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 -140 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 -140 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -40 0 0 {name=MN_EN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l5 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 60 -10 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -140 0 0 {name=MP_EN2 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -110 0 1 {name=l10 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 220 -140 0 0 {name=l11 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 260 -140 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=MN_EN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l13 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 260 -10 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l15 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 260 -40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -140 0 0 {name=MP_SLP L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -110 0 1 {name=l18 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 -140 0 0 {name=l19 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 460 -140 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 0 0 {name=MN_SLP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -70 0 1 {name=l21 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 460 -10 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l23 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 460 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {EN_B runs to the charge switch,
clear switch and ARM gate} 0 180 0 0 0.2 0.2 {}
T {SLEEP carries about
100 fF of parking gates} 560 -120 0 0 0.2 0.2 {}
T {SPEED edge pulse} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 400 0 0 {name=MP_SP1 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 370 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 430 0 1 {name=l28 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 20 400 0 0 {name=l29 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 60 400 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 500 0 0 {name=MN_SP1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l31 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 60 530 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l33 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 60 500 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=MP_SP2 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 430 0 1 {name=l36 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 220 400 0 0 {name=l37 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 260 400 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=MN_SP2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 470 0 1 {name=l39 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 260 530 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l41 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 260 500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=MP_DL1 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 430 0 1 {name=l46 sig_type=std_logic lab=DLY_DRV}
C {lab_pin.sym} 420 400 0 0 {name=l47 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 460 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=MN_DL1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l49 sig_type=std_logic lab=DLY_DRV}
C {lab_pin.sym} 460 530 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l51 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 460 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 400 0 0 {name=R_DLY W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 1 {name=l53 sig_type=std_logic lab=DLY_DRV}
C {lab_pin.sym} 620 430 0 1 {name=l54 sig_type=std_logic lab=DLY_RC}
C {lab_pin.sym} 600 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C_DLY model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l56 sig_type=std_logic lab=DLY_RC}
C {lab_pin.sym} 720 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 400 0 0 {name=MP_DL2 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 370 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 430 0 1 {name=l59 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 840 400 0 0 {name=l60 sig_type=std_logic lab=DLY_RC}
C {lab_pin.sym} 880 400 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 500 0 0 {name=MN_DL2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 470 0 1 {name=l62 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 880 530 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 500 0 0 {name=l64 sig_type=std_logic lab=DLY_RC}
C {lab_pin.sym} 880 500 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 400 0 0 {name=MP_DL3 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 430 0 1 {name=l67 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 1040 400 0 0 {name=l68 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1080 400 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 500 0 0 {name=MN_DL3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 1 {name=l70 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 1080 530 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 500 0 0 {name=l72 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1080 500 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {R_DLY with C_DLY sets the KICK width,
4 to 6 ns at tt, long enough to empty
C_SET at every corner} 560 560 0 0 0.2 0.2 {}
T {KICK xor} 1260 300 0 0 0.3 0.3 {}
T {KICK is high while SPEED_I and DLY differ} 1260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 380 0 0 {name=MP_X1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 350 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 410 0 1 {name=l75 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 1280 380 0 0 {name=l76 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 1320 380 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MP_X2 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l78 sig_type=std_logic lab=XP1}
C {lab_pin.sym} 1320 510 0 1 {name=l79 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1280 480 0 0 {name=l80 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1320 480 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 380 0 0 {name=MP_X3 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 350 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 410 0 1 {name=l83 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 1480 380 0 0 {name=l84 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 1520 380 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MP_X4 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l86 sig_type=std_logic lab=XP2}
C {lab_pin.sym} 1520 510 0 1 {name=l87 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1480 480 0 0 {name=l88 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 1520 480 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MN_X1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l90 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1320 650 0 1 {name=l91 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1280 620 0 0 {name=l92 sig_type=std_logic lab=SPEED_I}
C {lab_pin.sym} 1320 620 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=MN_X2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l94 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1320 750 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 720 0 0 {name=l96 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1320 720 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MN_X3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l98 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1520 650 0 1 {name=l99 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1480 620 0 0 {name=l100 sig_type=std_logic lab=SPEED_B}
C {lab_pin.sym} 1520 620 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MN_X4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l102 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1520 750 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 720 0 0 {name=l104 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 1520 720 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {Settle ramp} 1800 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -140 0 0 {name=MP_CHG L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -170 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -110 0 1 {name=l109 sig_type=std_logic lab=CHG}
C {lab_pin.sym} 1820 -140 0 0 {name=l110 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1860 -140 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1860 -20 0 0 {name=R_SET W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -50 0 1 {name=l112 sig_type=std_logic lab=CHG}
C {lab_pin.sym} 1860 10 0 1 {name=l113 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1840 -20 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 120 0 0 {name=C_SET model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 90 0 1 {name=l115 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1860 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 120 0 0 {name=MN_CLR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 90 0 1 {name=l117 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2060 150 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l119 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 2060 120 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 120 0 0 {name=MN_KICK L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.072 nrs=0.072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l121 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2220 150 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 120 0 0 {name=l123 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 2220 120 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MP_CHG is off in sleep, so MN_CLR
never fights R_SET.} 1800 230 0 0 0.2 0.2 {}
T {R_SET with C_SET reaches the upper
Schmitt threshold about 100 ns after
release.} 1800 290 0 0 0.2 0.2 {}
T {MN_CLR and MN_KICK empty C_SET
in about 2 ns.} 1800 370 0 0 0.2 0.2 {}
T {Schmitt detector} 2500 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -140 0 0 {name=MP_S1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -170 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -110 0 1 {name=l126 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2520 -140 0 0 {name=l127 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2560 -140 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -40 0 0 {name=MP_S2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -70 0 1 {name=l129 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2560 -10 0 1 {name=l130 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2520 -40 0 0 {name=l131 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2560 -40 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2540 100 0 0 {name=MN_S2 L=1 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 70 0 1 {name=l133 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2560 130 0 1 {name=l134 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2520 100 0 0 {name=l135 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2560 100 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=MN_S1 L=1 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 170 0 1 {name=l137 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2560 230 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 200 0 0 {name=l139 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2560 200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -90 0 0 {name=MP_S3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 -120 0 1 {name=l141 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2760 -60 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -90 0 0 {name=l143 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2760 -90 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2740 150 0 0 {name=MN_S3 L=1 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 120 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2760 180 0 1 {name=l146 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2720 150 0 0 {name=l147 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2760 150 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MN_S3 against MN_S1 puts the upper threshold
near 0.65 VDD, where the ramp time is least
sensitive to it. L=1 keeps the crowbar
below 20 uA while the ramp crosses.} 2500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -140 0 0 {name=MP_SB1 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -170 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 -110 0 1 {name=l150 sig_type=std_logic lab=SCH_B}
C {lab_pin.sym} 2920 -140 0 0 {name=l151 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2960 -140 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -40 0 0 {name=MN_SB1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -70 0 1 {name=l153 sig_type=std_logic lab=SCH_B}
C {lab_pin.sym} 2960 -10 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -40 0 0 {name=l155 sig_type=std_logic lab=SCH}
C {lab_pin.sym} 2960 -40 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -140 0 0 {name=MP_SB2 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -170 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3160 -110 0 1 {name=l158 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 3120 -140 0 0 {name=l159 sig_type=std_logic lab=SCH_B}
C {lab_pin.sym} 3160 -140 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -40 0 0 {name=MN_SB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -70 0 1 {name=l161 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 3160 -10 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -40 0 0 {name=l163 sig_type=std_logic lab=SCH_B}
C {lab_pin.sym} 3160 -40 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {ARM gate} 3400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -240 0 0 {name=MP_A1 L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 -270 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 -210 0 1 {name=l168 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 3420 -240 0 0 {name=l169 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 3460 -240 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -140 0 0 {name=MP_A2 L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 -170 0 1 {name=l171 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 3460 -110 0 1 {name=l172 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 3420 -140 0 0 {name=l173 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 3460 -140 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -40 0 0 {name=MP_A3 L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 -70 0 1 {name=l175 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 3460 -10 0 1 {name=l176 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 3420 -40 0 0 {name=l177 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 3460 -40 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3440 100 0 0 {name=MN_A1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 70 0 1 {name=l179 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 3460 130 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 100 0 0 {name=l181 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 3460 100 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 100 0 0 {name=MN_A2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 70 0 1 {name=l183 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 3660 130 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 100 0 0 {name=l185 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 3660 100 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 100 0 0 {name=MN_A3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 70 0 1 {name=l187 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 3860 130 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 100 0 0 {name=l189 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 3860 100 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {KICK drops ARM_RAW before C_SET is empty.
SETTLE is high again well before KICK ends.
About 20 fF of load.} 3400 180 0 0 0.2 0.2 {}
T {ARM stretch} 4100 -340 0 0 0.3 0.3 {}
T {ARM rises with ARM_RAW and falls about 2.5 ns after it, so a SPEED
edge just after SETTLE ends gives no ARM pulse shorter than that.
R_ST with C_ST slows ARM_N on its rise alone.} 4100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 -240 0 0 {name=MP_ST L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 -270 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4120 -240 0 0 {name=l301 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 4160 -210 0 1 {name=l302 sig_type=std_logic lab=ST_TOP}
C {lab_pin.sym} 4160 -240 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 4160 -120 0 0 {name=R_ST W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4160 -150 0 1 {name=l304 sig_type=std_logic lab=ST_TOP}
C {lab_pin.sym} 4160 -90 0 1 {name=l305 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4140 -120 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4140 100 0 0 {name=MN_ST L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 70 0 1 {name=l307 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4120 100 0 0 {name=l308 sig_type=std_logic lab=ARM_RAW}
C {lab_pin.sym} 4160 130 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 100 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=C_ST model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 1 {name=l311 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4300 30 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -240 0 0 {name=MP_AO L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 -270 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -240 0 0 {name=l314 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4460 -210 0 1 {name=l315 sig_type=std_logic lab=AO1}
C {lab_pin.sym} 4460 -240 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4440 100 0 0 {name=MN_AO L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 70 0 1 {name=l317 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 4420 100 0 0 {name=l318 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4460 130 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 100 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -140 0 0 {name=MP_AE L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 -170 0 1 {name=l1000 sig_type=std_logic lab=AO1}
C {lab_pin.sym} 4420 -140 0 0 {name=l1001 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 4460 -110 0 1 {name=l1002 sig_type=std_logic lab=AO2}
C {lab_pin.sym} 4460 -140 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4640 100 0 0 {name=MN_AE L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 70 0 1 {name=l1004 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 4620 100 0 0 {name=l1005 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 4660 130 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4660 100 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {EN_B and LOW pull ARM low at once, without the stretch,
so HIT is held low before SLEEP parks any bias line.} 4100 260 0 0 0.2 0.2 {}
T {Discriminator SPEED copy} 4900 -340 0 0 0.3 0.3 {}
T {FAST is SPEED delayed to the end of KICK, by which time the stretched
ARM has fallen, so the discriminator's current never steps while HIT
can rise. A latch opened by ARM would do the same, but could rest in
either state at an operating point found with EN high.} 4900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4940 -240 0 0 {name=MP_F L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4960 -270 0 1 {name=l1000 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -240 0 0 {name=l1001 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 4960 -210 0 1 {name=l1002 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 4960 -240 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4940 100 0 0 {name=MN_F L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4960 70 0 1 {name=l1004 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 4920 100 0 0 {name=l1005 sig_type=std_logic lab=DLY_B}
C {lab_pin.sym} 4960 130 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 100 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {Supply detector} 5300 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5360 -220 0 0 {name=R_DET W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5360 -250 0 1 {name=l2001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5360 -190 0 1 {name=l2002 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5340 -220 0 0 {name=l2003 sig_type=std_logic lab=VSS}
T {About 380 kOhm, so the detector
draws 2.9 uA at 1.8 V.} 5400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5340 -40 0 0 {name=MN_DD1 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 -70 0 1 {name=l2004 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5360 -10 0 1 {name=l2005 sig_type=std_logic lab=DSRC}
C {lab_pin.sym} 5320 -40 0 0 {name=l2006 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5360 -40 0 1 {name=l2007 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5540 -40 0 0 {name=MN_DD2 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5560 -70 0 1 {name=l2008 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5560 -10 0 1 {name=l2009 sig_type=std_logic lab=DSRC}
C {lab_pin.sym} 5520 -40 0 0 {name=l2010 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5560 -40 0 1 {name=l2011 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5740 -40 0 0 {name=MN_DM L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5760 -70 0 1 {name=l2012 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 5760 -10 0 1 {name=l2013 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5720 -40 0 0 {name=l2014 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5760 -40 0 1 {name=l2015 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5940 -40 0 0 {name=MN_DH L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5960 -70 0 1 {name=l2016 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 5960 -10 0 1 {name=l2017 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 -40 0 0 {name=l2018 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5960 -40 0 1 {name=l2019 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6140 -40 0 0 {name=MN_DHS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6160 -70 0 1 {name=l2020 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 6160 -10 0 1 {name=l2021 sig_type=std_logic lab=HYS}
C {lab_pin.sym} 6120 -40 0 0 {name=l2022 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 6160 -40 0 1 {name=l2023 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5340 100 0 0 {name=MN_DEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 70 0 1 {name=l2024 sig_type=std_logic lab=DSRC}
C {lab_pin.sym} 5360 130 0 1 {name=l2025 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5320 100 0 0 {name=l2026 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 5360 100 0 1 {name=l2027 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5740 -220 0 0 {name=MP_DS L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5760 -250 0 1 {name=l2028 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5760 -190 0 1 {name=l2029 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 5720 -220 0 0 {name=l2030 sig_type=std_logic lab=DET}
C {lab_pin.sym} 5760 -220 0 1 {name=l2031 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6340 -220 0 0 {name=MP_LO L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6360 -250 0 1 {name=l2036 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6360 -190 0 1 {name=l2037 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 6320 -220 0 0 {name=l2038 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 6360 -220 0 1 {name=l2039 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6340 -40 0 0 {name=MN_LO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6360 -70 0 1 {name=l2040 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 6360 -10 0 1 {name=l2041 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -40 0 0 {name=l2042 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 6360 -40 0 1 {name=l2043 sig_type=std_logic lab=VSS}
T {MP_DS turns on when VDD less the diode drop of MN_DD1 and MN_DD2
exceeds its own threshold, against the mirrored pull-down MN_DM.
Rising trip 1.35 V at tt, 1.54 V at ss_cold, 1.18 V at ss_hot and
1.13 V at ff_hot, where the discriminator is quiet from 1.07, 1.17,
1.00 and 1.03 V. The ss_cold trip stays 170 mV under 1.71 V.} 5300 200 0 0 0.2 0.2 {}
T {MN_DH doubles the pull-down while LOW is high, so the
trip falls by 43 to 59 mV once the supply is good.
The mirrors are 0.42/1 against 6/0.5 in the diode.} 5300 330 0 0 0.2 0.2 {}
T {MN_DEN opens the diode's source in sleep. R_DET lifts DET to
VDD, which turns MP_DS off and MN_DM on, so GOOD is low and
no branch conducts.} 5300 420 0 0 0.2 0.2 {}
T {Below the PMOS threshold MP_DS is off and MN_DM is not,
so LOW follows the supply from about 0.45 V.} 5300 500 0 0 0.2 0.2 {}
T {MP_AL and MN_AL add LOW to the output NOR.} 4100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4740 -40 0 0 {name=MP_AL L=0.25 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4760 -70 0 1 {name=l2044 sig_type=std_logic lab=AO2}
C {lab_pin.sym} 4760 -10 0 1 {name=l2045 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 4720 -40 0 0 {name=l2046 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 4760 -40 0 1 {name=l2047 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4840 100 0 0 {name=MN_AL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 70 0 1 {name=l2048 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 4860 130 0 1 {name=l2049 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 100 0 0 {name=l2050 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 4860 100 0 1 {name=l2051 sig_type=std_logic lab=VSS}
