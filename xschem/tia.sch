v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
tia.sch    Shunt-feedback TIA with switched load groups
==========================================================} -560 -420 0 0 0.35 0.35 {}
T {Load groups
VBP always on, VBP4 parked at VDD in slow mode
5 + 20 units of 40 uA: 1 mA fast, 200 uA slow
L=0.35 keeps the VBP_TIA line light for wake-up} 260 -260 0 0 0.2 0.2 {}
T {Input device
W=100 for gm near 14 mS at 1 mA, L=0.15 for the
highest Vgs, which sets the output level for the follower} 60 240 0 0 0.2 0.2 {}
T {Cascode
same size as M1, hides its Cgd from OUT} 60 40 0 0 0.2 0.2 {}
T {Rf 5 kOhm
0.69 um wide poly, 9.6 um long} -520 -20 0 0 0.2 0.2 {}
T {Cf about 28 fF
damps the loop, sized in slow mode at ss_hot} -520 140 0 0 0.2 0.2 {}
T {Sleep clamp
pulls OUT and, through Rf, IN to VSS} 460 40 0 0 0.2 0.2 {}
T {Swing clamp
off at rest (VGS = 0) and at 40 fC (OUT - IN near 0.2 V)
feeds IN once OUT - IN passes its threshold, so a large
slow-mode pulse cannot cut M1 off and let Cf pull OUT back
W=4 gives one HIT up to 1 pC, where W=2 still split
HIT at 900 fC at ff_hot} 480 180 0 0 0.2 0.2 {}
C {iopin.sym} -540 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -540 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -540 -320 0 0 {name=p3 lab=IN}
C {iopin.sym} -540 -300 0 0 {name=p4 lab=FB}
C {opin.sym} -540 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -540 -260 0 0 {name=p6 lab=VBP}
C {ipin.sym} -540 -240 0 0 {name=p7 lab=VBP4}
C {ipin.sym} -540 -220 0 0 {name=p8 lab=VCAS}
C {ipin.sym} -540 -200 0 0 {name=p9 lab=SLEEP}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.35 W=25 nf=5 mult=1 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M4 L=0.35 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=VBP4}
C {lab_pin.sym} 220 -70 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 420 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 330 0 1 {name=l28 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 40 0 0 {name=R1 W=0.69 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 10 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -300 70 0 0 {name=l22 sig_type=std_logic lab=FB}
C {lab_pin.sym} -320 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C1 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l24 sig_type=std_logic lab=FB}
C {lab_pin.sym} -300 230 0 0 {name=l25 sig_type=std_logic lab=OUT}
