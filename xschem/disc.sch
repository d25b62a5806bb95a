v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
disc.sch    Three-stage continuous-time discriminator
==========================================================} -300 -820 0 0 0.3 0.3 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -540 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 -500 0 0 {name=p6 lab=FAST}
C {ipin.sym} -300 -460 0 0 {name=p7 lab=ARM}
C {opin.sym} -300 -420 0 0 {name=p8 lab=OUT}
T {Every stage runs from VBP. FAST adds a tail unit
set to each stage and shorts the lower half of each
load, so I times R and the output levels stay put.} -300 -360 0 0 0.2 0.2 {}
T {FAST select} -300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -120 0 0 {name=MFP L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -150 0 1 {name=l1000 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -120 0 0 {name=l1001 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -240 -90 0 1 {name=l1002 sig_type=std_logic lab=FAST_B}
C {lab_pin.sym} -240 -120 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 20 0 0 {name=MFN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -10 0 1 {name=l1004 sig_type=std_logic lab=FAST_B}
C {lab_pin.sym} -280 20 0 0 {name=l1005 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -240 50 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 20 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {Input stage} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MT L=1 W=72 nf=18 mult=1 ad=10.44 as=11.6 pd=77.22 ps=85.8 nrd=0.004 nrs=0.004 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -590 0 1 {name=l1008 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -560 0 0 {name=l1009 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -530 0 1 {name=l1010 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -560 0 1 {name=l1011 sig_type=std_logic lab=VDD}
T {18 VBP units, 180 uA} 150 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MTF L=1 W=120 nf=30 mult=1 ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l1012 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -560 0 0 {name=l1013 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -530 0 1 {name=l1014 sig_type=std_logic lab=TAIL_F}
C {lab_pin.sym} 320 -560 0 1 {name=l1015 sig_type=std_logic lab=VDD}
T {30 more in fast mode} 350 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MSF L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l1016 sig_type=std_logic lab=TAIL_F}
C {lab_pin.sym} 280 -460 0 0 {name=l1017 sig_type=std_logic lab=FAST_B}
C {lab_pin.sym} 320 -430 0 1 {name=l1018 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -460 0 1 {name=l1019 sig_type=std_logic lab=VDD}
T {Switch in the drain, so VBP
sees no step when it closes} 350 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M1 L=0.25 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1020 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -420 0 0 {name=l1021 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -390 0 1 {name=l1022 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -420 0 1 {name=l1023 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=M2 L=0.25 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l1024 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -420 0 0 {name=l1025 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -390 0 1 {name=l1026 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 -420 0 1 {name=l1027 sig_type=std_logic lab=VDD}
T {12 um2 each for an offset share near 2 mV. The width
also raises gm at the same current, which divides the
later stages' offsets. Regular Vt matches twice as well
as lvt for the area, and its input capacitance is a third.} -40 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1A W=1 L=5.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1028 sig_type=std_logic lab=XN}
C {lab_pin.sym} 0 -270 0 1 {name=l1029 sig_type=std_logic lab=XN_M}
C {lab_pin.sym} -20 -300 0 0 {name=l1030 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1B W=1 L=5.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1031 sig_type=std_logic lab=XN_M}
C {lab_pin.sym} 0 -170 0 1 {name=l1032 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l1033 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R2A W=1 L=5.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l1034 sig_type=std_logic lab=XP}
C {lab_pin.sym} 200 -270 0 1 {name=l1035 sig_type=std_logic lab=XP_M}
C {lab_pin.sym} 180 -300 0 0 {name=l1036 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R2B W=1 L=5.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l1037 sig_type=std_logic lab=XP_M}
C {lab_pin.sym} 200 -170 0 1 {name=l1038 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l1039 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MS1 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1040 sig_type=std_logic lab=XN_M}
C {lab_pin.sym} 80 -100 0 0 {name=l1041 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 -70 0 1 {name=l1042 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l1043 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MS2 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1044 sig_type=std_logic lab=XP_M}
C {lab_pin.sym} 280 -100 0 0 {name=l1045 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 320 -70 0 1 {name=l1046 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l1047 sig_type=std_logic lab=VSS}
T {About 3.7 kOhm in slow mode and 1.9 kOhm in fast mode:
outputs near 0.45 V, gain near 4. Shorting the lower
half keeps the slow mode's load capacitance unchanged.} -40 -20 0 0 0.2 0.2 {}
T {Second stage} 520 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=MT2 L=1 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -590 0 1 {name=l1048 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -560 0 0 {name=l1049 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 -530 0 1 {name=l1050 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 640 -560 0 1 {name=l1051 sig_type=std_logic lab=VDD}
T {8 units, 80 uA} 670 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -560 0 0 {name=MT2F L=1 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -590 0 1 {name=l1052 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -560 0 0 {name=l1053 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 -530 0 1 {name=l1054 sig_type=std_logic lab=TAIL2_F}
C {lab_pin.sym} 840 -560 0 1 {name=l1055 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -460 0 0 {name=MS2F L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -490 0 1 {name=l1056 sig_type=std_logic lab=TAIL2_F}
C {lab_pin.sym} 800 -460 0 0 {name=l1057 sig_type=std_logic lab=FAST_B}
C {lab_pin.sym} 840 -430 0 1 {name=l1058 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 840 -460 0 1 {name=l1059 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 -420 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -450 0 1 {name=l1060 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 500 -420 0 0 {name=l1061 sig_type=std_logic lab=XP}
C {lab_pin.sym} 540 -390 0 1 {name=l1062 sig_type=std_logic lab=YN}
C {lab_pin.sym} 540 -420 0 1 {name=l1063 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -420 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l1064 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 700 -420 0 0 {name=l1065 sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 -390 0 1 {name=l1066 sig_type=std_logic lab=YP}
C {lab_pin.sym} 740 -420 0 1 {name=l1067 sig_type=std_logic lab=VDD}
T {Small gates keep the first-stage pole high.
Their offset counts a quarter at the input.} 480 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -300 0 0 {name=R3A W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -330 0 1 {name=l1068 sig_type=std_logic lab=YN}
C {lab_pin.sym} 520 -270 0 1 {name=l1069 sig_type=std_logic lab=YN_M}
C {lab_pin.sym} 500 -300 0 0 {name=l1070 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -200 0 0 {name=R3B W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -230 0 1 {name=l1071 sig_type=std_logic lab=YN_M}
C {lab_pin.sym} 520 -170 0 1 {name=l1072 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -200 0 0 {name=l1073 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -300 0 0 {name=R4A W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 1 {name=l1074 sig_type=std_logic lab=YP}
C {lab_pin.sym} 720 -270 0 1 {name=l1075 sig_type=std_logic lab=YP_M}
C {lab_pin.sym} 700 -300 0 0 {name=l1076 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -200 0 0 {name=R4B W=0.35 L=4.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -230 0 1 {name=l1077 sig_type=std_logic lab=YP_M}
C {lab_pin.sym} 720 -170 0 1 {name=l1078 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -200 0 0 {name=l1079 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l1080 sig_type=std_logic lab=YN_M}
C {lab_pin.sym} 600 -100 0 0 {name=l1081 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 640 -70 0 1 {name=l1082 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=l1083 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -130 0 1 {name=l1084 sig_type=std_logic lab=YP_M}
C {lab_pin.sym} 800 -100 0 0 {name=l1085 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 840 -70 0 1 {name=l1086 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -100 0 1 {name=l1087 sig_type=std_logic lab=VSS}
T {About 9 kOhm on narrow poly, which keeps
its capacitance low, halved in fast mode} 480 -20 0 0 0.2 0.2 {}
T {Third stage} 1040 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -560 0 0 {name=MT3 L=1 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.0052 nrs=0.0052 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -590 0 1 {name=l1088 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -560 0 0 {name=l1089 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 -530 0 1 {name=l1090 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1160 -560 0 1 {name=l1091 sig_type=std_logic lab=VDD}
T {14 units, 140 uA, which slow mode's
delay needs more than the first stages} 1190 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -560 0 0 {name=MT3F L=1 W=40 nf=10 mult=1 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -590 0 1 {name=l1092 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -560 0 0 {name=l1093 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1360 -530 0 1 {name=l1094 sig_type=std_logic lab=TAIL3_F}
C {lab_pin.sym} 1360 -560 0 1 {name=l1095 sig_type=std_logic lab=VDD}
T {10 more in fast mode} 1390 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -460 0 0 {name=MS3F L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -490 0 1 {name=l1096 sig_type=std_logic lab=TAIL3_F}
C {lab_pin.sym} 1320 -460 0 0 {name=l1097 sig_type=std_logic lab=FAST_B}
C {lab_pin.sym} 1360 -430 0 1 {name=l1098 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1360 -460 0 1 {name=l1099 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -420 0 0 {name=M5 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -450 0 1 {name=l1100 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1020 -420 0 0 {name=l1101 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1060 -390 0 1 {name=l1102 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1060 -420 0 1 {name=l1103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=M6 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -450 0 1 {name=l1104 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 1220 -420 0 0 {name=l1105 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1260 -390 0 1 {name=l1106 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1260 -420 0 1 {name=l1107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -260 0 0 {name=M7 L=0.3 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -290 0 1 {name=l1108 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1220 -260 0 0 {name=l1109 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1260 -230 0 1 {name=l1110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -260 0 1 {name=l1111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=M8 L=0.3 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -290 0 1 {name=l1112 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1020 -260 0 0 {name=l1113 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1060 -230 0 1 {name=l1114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -260 0 1 {name=l1115 sig_type=std_logic lab=VSS}
T {Narrow fingers keep MIR and Z light,
and L=0.3 holds the mirror's offset share} 1000 -180 0 0 0.2 0.2 {}
T {Wide pair for gain at Z. Z rises on a hit and rests near VSS, so with the
tails parked in sleep it stays low and gives no HIT.} 1000 -100 0 0 0.2 0.2 {}
T {ARM gate and output} 1600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -420 0 0 {name=MGP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l1116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -420 0 0 {name=l1117 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 -390 0 1 {name=l1118 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1620 -420 0 1 {name=l1119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=MGP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l1120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -420 0 0 {name=l1121 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1820 -390 0 1 {name=l1122 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1820 -420 0 1 {name=l1123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MGN1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l1124 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 1680 -300 0 0 {name=l1125 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1720 -270 0 1 {name=l1126 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1720 -300 0 1 {name=l1127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MGN2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l1128 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1680 -180 0 0 {name=l1129 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1720 -150 0 1 {name=l1130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -180 0 1 {name=l1131 sig_type=std_logic lab=VSS}
T {Wide NMOS against a minimum PMOS puts the NAND's trip
near the third stage's balance, so Z crosses it early.
The weak pull-up only slows HIT's fall.} 1560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -420 0 0 {name=MOP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l1132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -420 0 0 {name=l1133 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 2020 -390 0 1 {name=l1134 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 -420 0 1 {name=l1135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -260 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l1136 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -260 0 0 {name=l1137 sig_type=std_logic lab=HITB}
C {lab_pin.sym} 2020 -230 0 1 {name=l1138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -260 0 1 {name=l1139 sig_type=std_logic lab=VSS}
T {Drives a flip-flop clock and 20 fF} 1960 -180 0 0 0.2 0.2 {}
