v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=ARM}
C {opin.sym} -300 -220 0 0 {name=p8 lab=OUT}
T {==========================================================} -300 -760 0 0 0.3 0.3 {}
T {disc.sch    Continuous-time leading-edge discriminator} -300 -730 0 0 0.3 0.3 {}
T {==========================================================} -300 -700 0 0 0.3 0.3 {}
T {Input stage} -100 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=MT L=1 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -540 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -510 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -540 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {20 VBP units, 200 uA in both modes} 150 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=0.8 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M2 L=0.8 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {29 um2 each, and gm near that of the mirror,
for an offset sigma near 4 mV.
Bulk at VDD raises TAIL, which keeps the pair
saturated with INP down to 0.1 V.} -100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M3 L=0.5 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l13 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 -220 0 0 {name=l14 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 -190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=M4 L=0.5 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -220 0 0 {name=l18 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 -190 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Short L keeps Vgs low for pair headroom.
Area keeps its offset share near 1.4 mV.} -100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -60 0 0 {name=R1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -90 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 -30 0 1 {name=l22 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 100 -60 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {R1 holds the stage gain near 3 (slow) to 6 (fast).
Higher gain parks X too far below its trip point
at baseline for a 1 ns pulse to bring it back.} 160 -80 0 0 0.2 0.2 {}
T {Second stage} 380 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -400 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 -370 0 1 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 -400 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -220 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -250 0 1 {name=l28 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 -220 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 -190 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {M5 is a tenth of M4 and M6 one unit,
so the stage balances where the pair does} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -310 0 0 {name=R2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -340 0 1 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} 540 -280 0 1 {name=l33 sig_type=std_logic lab=REF}
C {lab_pin.sym} 520 -310 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Third stage} 640 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -400 0 0 {name=M7 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -400 0 0 {name=l36 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 -370 0 1 {name=l37 sig_type=std_logic lab=Z}
C {lab_pin.sym} 700 -400 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -220 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -250 0 1 {name=l39 sig_type=std_logic lab=Z}
C {lab_pin.sym} 660 -220 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 -190 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -220 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=M7R L=0.25 W=12 nf=6 mult=1 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l44 sig_type=std_logic lab=REF}
C {lab_pin.sym} 860 -370 0 1 {name=l45 sig_type=std_logic lab=REF}
C {lab_pin.sym} 860 -400 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 -220 0 0 {name=M8R L=1 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -250 0 1 {name=l47 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 -220 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 -190 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -220 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {REF is the M7 trip point. R2 keeps Y near it,
so Y swings a few hundred mV instead of 0.8 V.
The replica runs 6 units because the whole
second-stage excess flows through R2 at baseline.} 640 -560 0 0 0.2 0.2 {}
T {ARM low parks X and Z low and Y high} 280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MCX L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 80 0 0 {name=l52 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 320 110 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 80 0 0 {name=MCY L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 50 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 80 0 0 {name=l56 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 460 110 0 1 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 460 80 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 80 0 0 {name=MCZ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 50 0 1 {name=l59 sig_type=std_logic lab=Z}
C {lab_pin.sym} 560 80 0 0 {name=l60 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 600 110 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 80 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MAP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l64 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 120 130 0 1 {name=l65 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 120 100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l67 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 80 220 0 0 {name=l68 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 120 250 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {ARM gate and output} 1000 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l72 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 -370 0 1 {name=l73 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1020 -400 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -430 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -400 0 0 {name=l76 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1160 -370 0 1 {name=l77 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1160 -400 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MGN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l79 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 980 -220 0 0 {name=l80 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 -190 0 1 {name=l81 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 -220 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MGN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l83 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 980 -100 0 0 {name=l84 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1020 -70 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -400 0 0 {name=l88 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1300 -370 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1300 -400 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -220 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -250 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -220 0 0 {name=l92 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1300 -190 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -220 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {Drives a flip-flop clock and 20 fF} 1240 -160 0 0 0.2 0.2 {}
C {capa.sym} 0 350 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 320 0 1 {name=l95 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 0 380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {wire estimate} 20 340 0 0 0.15 0.15 {}
C {capa.sym} 150 350 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 320 0 1 {name=l97 sig_type=std_logic lab=X}
C {lab_pin.sym} 150 380 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {wire estimate} 170 340 0 0 0.15 0.15 {}
C {capa.sym} 300 350 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 320 0 1 {name=l99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 380 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {wire estimate} 320 340 0 0 0.15 0.15 {}
C {capa.sym} 450 350 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 320 0 1 {name=l101 sig_type=std_logic lab=Z}
C {lab_pin.sym} 450 380 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {wire estimate} 470 340 0 0 0.15 0.15 {}
