v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
inject.sch    Test-pulse injector onto the channel input
==========================================================} -560 -320 0 0 0.35 0.35 {}
T {CINJ 25 fF
Bottom plate (met3) on INJ and top plate on IN,
so that IN carries little more than CINJ} 260 -260 0 0 0.2 0.2 {}
T {Hold
R_HOLD about 1.15 MOhm keeps the current from VCAL
under 2 uA with CAL high at VCAL 1.8 V and ff_hot.
Drawn as 41 strips of 28 um.
C_HOLD 0.66 pF sets the return time constant
near 1 us with it, and divides R_HOLD's noise
current by about 27 before it reaches IN.} -160 140 0 0 0.2 0.2 {}
T {Pull-down
W=30 takes INJ from 1.8 V to VSS
in under 200 ps at ss_hot} 260 140 0 0 0.2 0.2 {}
T {CAL buffer} -560 -140 0 0 0.3 0.3 {}
T {L=0.25 pfets for low leakage at ff_hot} -560 -100 0 0 0.2 0.2 {}
C {iopin.sym} -540 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -540 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -540 -220 0 0 {name=p3 lab=IN}
C {ipin.sym} -540 -200 0 0 {name=p4 lab=CAL}
C {ipin.sym} -540 -180 0 0 {name=p5 lab=VCAL}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MP1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 30 0 1 {name=l2 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} -520 0 0 0 {name=l3 sig_type=std_logic lab=CAL}
C {lab_pin.sym} -480 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l5 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} -480 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 100 0 0 {name=l7 sig_type=std_logic lab=CAL}
C {lab_pin.sym} -480 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MP2 L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 1 {name=l10 sig_type=std_logic lab=PULL}
C {lab_pin.sym} -320 0 0 0 {name=l11 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} -280 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l13 sig_type=std_logic lab=PULL}
C {lab_pin.sym} -280 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 100 0 0 {name=l15 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} -280 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M_PULL L=0.15 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=INJ}
C {lab_pin.sym} 320 90 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l19 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 320 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 40 0 0 {name=R_HOLD W=0.35 L=1148 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 10 0 0 {name=l21 sig_type=std_logic lab=VCAL}
C {lab_pin.sym} -100 70 0 0 {name=l22 sig_type=std_logic lab=INJ}
C {lab_pin.sym} -120 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 60 0 0 {name=C_HOLD model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 90 0 0 {name=l25 sig_type=std_logic lab=INJ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=CINJ model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 0 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 -130 0 0 {name=l27 sig_type=std_logic lab=INJ}
