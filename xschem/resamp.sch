v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=TOPP}
C {iopin.sym} 0 1500 0 0 {name=p2 lab=TOPN}
C {opin.sym} 5000 0 0 0 {name=p3 lab=VOUTP}
C {opin.sym} 5000 1500 0 0 {name=p4 lab=VOUTN}
C {ipin.sym} 220 2700 0 0 {name=p5 lab=AMP}
C {ipin.sym} 820 2700 0 0 {name=p6 lab=AZ}
C {ipin.sym} 220 3000 0 0 {name=p7 lab=PD}
C {iopin.sym} 220 3040 0 0 {name=p8 lab=VCM}
C {iopin.sym} 220 3080 0 0 {name=p9 lab=VDD}
C {iopin.sym} 220 3120 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2620 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, light gate load} 410 2595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2780 0 0 {name=MI2 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.3: off in power-down, cuts its
leak} 410 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2620 0 0 {name=MI5 W=4 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {releases stages 2 and 3 about 1 ns
after stage 1; L=0.3 cuts its
power-down leak} 1610 2595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2780 0 0 {name=MI6 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {parks stages 2 and 3 after AMP
falls} 1610 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2620 0 0 {name=MI7 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks stages 2 and 3 after AMP
falls} 2210 2595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2780 0 0 {name=MI8 W=2 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {releases the complement gates;
L=0.3 cuts its power-down leak} 2210 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -240 0 0 {name=M1T1 W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt triode tail, half the pair
width; its gate on O1 keeps
headroom at ss} 1510 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1260 0 0 {name=M1T2 W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt triode tail, half the pair
width; its gate on O1 keeps
headroom at ss} 1510 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -240 0 0 {name=M1Ca W=2 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt CMFB tail, half a triode tail
to keep the CM loop below the DM
loop} 1870 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 3500 0 0 {name=M1Cb W=2 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -80 0 0 {name=M1PPa W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt at its minimum L: gate at the
trip point, on at ss and -40 C} 1510 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 3500 0 0 {name=M1PPb W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1420 0 0 {name=M1PNa W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt at its minimum L: gate at the
trip point, on at ss and -40 C} 1510 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3500 0 0 {name=M1PNb W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3800 0 0 {name=DP1 W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 3800 0 0 {name=DP2 W=8 L=0.35 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 80 0 0 {name=M1NPa W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {L=0.5 lvt for gain, width puts the
trip near mid-supply} 1510 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 3500 0 0 {name=M1NPb W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1580 0 0 {name=M1NNa W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {L=0.5 lvt for gain, width puts the
trip near mid-supply} 1510 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 3500 0 0 {name=M1NNb W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 3800 0 0 {name=DN1 W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 3800 0 0 {name=DN2 W=3 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=M1SAa W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, under 20 mV drop; one on
AMP and an equal one on AZ, so
stage 1 starts with AMP and auto-
zeroes at the same drop} 1510 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 3500 0 0 {name=M1SAb W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 240 0 0 {name=M1SZa W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, under 20 mV drop; one on
AMP and an equal one on AZ, so
stage 1 starts with AMP and auto-
zeroes at the same drop} 1870 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3500 0 0 {name=M1SZb W=6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -440 3 0 {name=MZP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: charges C_AZ in a few ns at
ss; injection cancels between
sides} 1480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2620 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, light gate load} 1010 2595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2780 0 0 {name=MI4 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.3: off in power-down, cuts its
leak} 1010 2755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 160 0 0 {name=MZDP W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half-size dummy, takes back the
switch charge} 1010 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1660 0 0 {name=MZDN W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half-size dummy, takes back the
switch charge} 1010 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1060 3 0 {name=MZN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: charges C_AZ in a few ns at
ss; injection cancels between
sides} 1480 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 1 0 {name=CAZP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {about 0.25 pF: start-up at ss
against kT/C} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1500 1 0 {name=CAZN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {about 0.25 pF: start-up at ss
against kT/C} 360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -560 3 0 {name=CF1P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
T {equal to the cdac1 unit, gain 16} 2720 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -660 3 0 {name=CF2P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
T {equal to the cdac1 unit, gain 16} 2710 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 940 3 0 {name=CF1N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
T {equal to the cdac1 unit, gain 16} 2720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 840 3 0 {name=CF2N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
T {equal to the cdac1 unit, gain 16} 2710 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -240 0 0 {name=M2T1 W=3 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 tail, so the
trip tracks stage 1} 2710 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1260 0 0 {name=M2T2 W=3 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 tail, so the
trip tracks stage 1} 2710 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=M2Fa W=3 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, under 20 mV drop} 2710 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 3800 0 0 {name=M2Fb W=3 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -80 0 0 {name=M2PP W=6 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 PMOS} 2710 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2620 40 0 0 {name=RBP W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
T {R_B with the switch below it: dead
zone of stage 3} 2740 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 3800 0 0 {name=RDP W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 180 2 1 {name=M2SP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens R_B while parked, part of
R_B when on} 2710 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 180 0 0 {name=M2QP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes B above mid-supply} 3070 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 360 0 0 {name=M2NP W=2.25 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 NMOS} 2710 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -160 0 0 {name=M2KP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks the stage-3 PMOS off,
minimum} 3070 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 360 0 0 {name=M2LP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {parks the stage-3 NMOS off,
minimum} 3070 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -80 0 0 {name=M3PP W=8 L=0.5 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, L=0.5, same type as stage 2
so the dead zone tracks it} 3570 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 80 0 0 {name=M3NP W=2.5 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, L=1: output resistance; same
type as stage 2 so the dead zone
tracks it} 3570 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 80 0 0 {name=MHNP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {resets the output and Cf in 25 ns
at ss} 4110 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -80 0 0 {name=MHPP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets the output and Cf in 25 ns
at ss} 4110 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 70 2 0 {name=CSP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {about 60 fF, swamps the tail kick
on CMX} 4510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 160 0 0 {name=MDGP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {power-down reset, minimum} 670 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 160 0 0 {name=MDTP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {power-down reset, minimum} 230 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -160 0 0 {name=MUOP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks O1 at VDD while stage 1 is
off, so the tails are off too; the
pair in series holds O1 like the 1
um device that the VCM step needs
(0.42 um left 1.4 mV on the top
plates at ss)} 2310 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -320 0 0 {name=MUZP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {parax_cap.sym} 3040 2620 0 0 {name=CW1P gnd=VSS value=2f m=1}
C {parax_cap.sym} 3240 2620 0 0 {name=CW2P gnd=VSS value=2f m=1}
C {parax_cap.sym} 3440 2620 0 0 {name=CW3P gnd=VSS value=2f m=1}
C {parax_cap.sym} 3640 2620 0 0 {name=CW4P gnd=VSS value=6f m=1}
C {parax_cap.sym} 3840 2620 0 0 {name=CW5P gnd=VSS value=2f m=1}
C {parax_cap.sym} 4040 2620 0 0 {name=CW6P gnd=VSS value=4f m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1420 0 0 {name=M2PN W=6 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 PMOS} 2710 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2620 1540 0 0 {name=RBN W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
T {R_B with the switch below it: dead
zone of stage 3} 2740 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 3800 0 0 {name=RDN W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1680 2 1 {name=M2SN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens R_B while parked, part of
R_B when on} 2710 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1680 0 0 {name=M2QN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes B above mid-supply} 3070 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1860 0 0 {name=M2NN W=2.25 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of the stage-1 NMOS} 2710 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 1340 0 0 {name=M2KN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks the stage-3 PMOS off,
minimum} 3070 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1860 0 0 {name=M2LN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {parks the stage-3 NMOS off,
minimum} 3070 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 1420 0 0 {name=M3PN W=8 L=0.5 nf=2 mult=1 ad="'1*W/2*0.29'" pd="'1*2*(W/2+0.29)'" as="'2*W/2*0.29'" ps="'2*2*(W/2+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, L=0.5, same type as stage 2
so the dead zone tracks it} 3570 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 1580 0 0 {name=M3NN W=2.5 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, L=1: output resistance; same
type as stage 2 so the dead zone
tracks it} 3570 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1580 0 0 {name=MHNN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {resets the output and Cf in 25 ns
at ss} 4110 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1420 0 0 {name=MHPN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets the output and Cf in 25 ns
at ss} 4110 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1570 2 0 {name=CSN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {about 60 fF, swamps the tail kick
on CMX} 4510 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1660 0 0 {name=MDGN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {power-down reset, minimum} 670 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 1660 0 0 {name=MDTN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {power-down reset, minimum} 230 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1340 0 0 {name=MUON W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks O1 at VDD while stage 1 is
off, so the tails are off too; the
pair in series holds O1 like the 1
um device that the VCM step needs
(0.42 um left 1.4 mV on the top
plates at ss)} 2310 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1180 0 0 {name=MUZN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {parax_cap.sym} 4240 2620 0 0 {name=CW1N gnd=VSS value=2f m=1}
C {parax_cap.sym} 4440 2620 0 0 {name=CW2N gnd=VSS value=2f m=1}
C {parax_cap.sym} 4640 2620 0 0 {name=CW3N gnd=VSS value=2f m=1}
C {parax_cap.sym} 4840 2620 0 0 {name=CW4N gnd=VSS value=6f m=1}
C {parax_cap.sym} 3040 2780 0 0 {name=CW5N gnd=VSS value=2f m=1}
C {parax_cap.sym} 3240 2780 0 0 {name=CW6N gnd=VSS value=4f m=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 260 0 0 {name=MCZ W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CMFB refresh, lvt for 0.8 V at ss} 4490 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4740 260 0 0 {name=MCD W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CMFB reset in power-down} 4850 235 0 0 0.2 0.2 {}
C {parax_cap.sym} 3440 2780 0 0 {name=CW7 gnd=VSS value=1f m=1}
C {parax_cap.sym} 3640 2780 0 0 {name=CW8 gnd=VSS value=1f m=1}
C {parax_cap.sym} 3840 2780 0 0 {name=CW9 gnd=VSS value=1f m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 -300 0 0 {name=MLPP W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 300 0 0 {name=MKPP W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 -300 0 0 {name=MLPN W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 300 0 0 {name=MKPN W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 1200 0 0 {name=MLNP W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3420 1800 0 0 {name=MKNP W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 1200 0 0 {name=MLNN W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 1800 0 0 {name=MKNN W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {parax_cap.sym} 4040 2780 0 0 {name=CW10 gnd=VSS value=1f m=1}
C {parax_cap.sym} 4240 2780 0 0 {name=CW11 gnd=VSS value=1f m=1}
C {parax_cap.sym} 4440 2780 0 0 {name=CW12 gnd=VSS value=1f m=1}
C {parax_cap.sym} 4640 2780 0 0 {name=CW13 gnd=VSS value=1f m=1}
C {lab_pin.sym} 3480 -220 0 1 {name=l1 sig_type=std_logic lab=TP3P}
C {lab_pin.sym} 3480 220 0 1 {name=l2 sig_type=std_logic lab=TN3P}
C {lab_pin.sym} 3480 1280 0 1 {name=l3 sig_type=std_logic lab=TP3N}
C {lab_pin.sym} 3480 1720 0 1 {name=l4 sig_type=std_logic lab=TN3N}
C {lab_pin.sym} 400 2700 0 1 {name=l5 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 1000 2700 0 1 {name=l6 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1600 2700 0 1 {name=l7 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2200 2700 0 1 {name=l8 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 100 160 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 190 0 1 {name=l10 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 140 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l12 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 190 0 1 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l15 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 190 0 1 {name=l16 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 920 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -420 0 1 {name=l18 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1400 -460 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -240 0 0 {name=l20 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1420 -270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -240 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -80 0 1 {name=l23 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -240 0 0 {name=l25 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1780 -270 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -240 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 240 0 0 {name=l28 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1420 270 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 240 0 0 {name=l31 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1780 270 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 240 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -160 0 0 {name=l34 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 2220 -160 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -320 0 0 {name=l36 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2220 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -320 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -270 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -240 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -80 0 1 {name=l41 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2600 40 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 -160 0 0 {name=l43 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2980 -190 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -160 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 180 0 0 {name=l46 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2620 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 180 0 0 {name=l48 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 2980 180 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 360 0 0 {name=l50 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2620 360 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 360 0 0 {name=l52 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 2980 390 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 360 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 520 0 0 {name=l55 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2620 550 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 520 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 -80 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 80 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 -300 0 0 {name=l60 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3440 -330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3440 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3740 -300 0 0 {name=l63 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3780 -330 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 300 0 0 {name=l66 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3440 330 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 300 0 0 {name=l69 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3780 330 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 300 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -80 0 0 {name=l72 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 4020 -110 0 1 {name=l73 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4020 -80 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 80 0 0 {name=l75 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 4020 110 0 1 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4020 80 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4360 260 0 0 {name=l78 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 4400 290 0 1 {name=l79 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4400 260 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 260 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4760 290 0 1 {name=l82 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4760 260 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1660 0 0 {name=l84 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 1690 0 1 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 140 1660 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1660 0 0 {name=l87 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 1690 0 1 {name=l88 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 1660 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1660 0 0 {name=l90 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 1690 0 1 {name=l91 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 920 1660 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1080 0 1 {name=l93 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1400 1040 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1260 0 0 {name=l95 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1420 1230 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1260 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1420 0 1 {name=l98 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 1610 0 1 {name=l99 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 1580 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1340 0 0 {name=l101 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 2220 1340 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1180 0 0 {name=l103 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2220 1150 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1180 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1230 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1260 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1420 0 1 {name=l108 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2600 1540 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 1340 0 0 {name=l110 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2980 1310 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 1340 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1680 0 0 {name=l113 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 2620 1680 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 1680 0 0 {name=l115 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 2980 1680 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1860 0 0 {name=l117 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 2620 1890 0 1 {name=l118 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 2620 1860 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 1860 0 0 {name=l120 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 2980 1890 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1860 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1420 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1580 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 1200 0 0 {name=l125 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3440 1170 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3440 1200 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3740 1200 0 0 {name=l128 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3780 1170 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 1200 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 1800 0 0 {name=l131 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3440 1830 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 1800 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 1800 0 0 {name=l134 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3780 1830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 1800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 1420 0 0 {name=l137 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 4020 1390 0 1 {name=l138 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4020 1420 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 1580 0 0 {name=l140 sig_type=std_logic lab=AMPDB}
C {lab_pin.sym} 4020 1610 0 1 {name=l141 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4020 1580 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 1600 0 1 {name=l143 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 320 2590 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2620 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2810 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2780 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2590 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2620 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2810 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2780 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2590 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2620 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2810 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2780 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2590 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2620 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2810 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2780 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 3530 0 1 {name=l160 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 100 3500 0 0 {name=l161 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 140 3470 0 1 {name=l162 sig_type=std_logic lab=TP}
C {lab_pin.sym} 140 3500 0 1 {name=l163 sig_type=std_logic lab=TP}
C {lab_pin.sym} 540 3530 0 1 {name=l164 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 500 3500 0 0 {name=l165 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 540 3470 0 1 {name=l166 sig_type=std_logic lab=TP}
C {lab_pin.sym} 540 3500 0 1 {name=l167 sig_type=std_logic lab=TP}
C {lab_pin.sym} 940 3470 0 1 {name=l168 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 900 3500 0 0 {name=l169 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 940 3530 0 1 {name=l170 sig_type=std_logic lab=TN}
C {lab_pin.sym} 940 3500 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 3470 0 1 {name=l172 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1300 3500 0 0 {name=l173 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1340 3530 0 1 {name=l174 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1340 3500 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 3530 0 1 {name=l176 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1700 3500 0 0 {name=l177 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1740 3470 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 3500 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 3470 0 1 {name=l180 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2100 3500 0 0 {name=l181 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 2140 3530 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 3500 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 3470 0 1 {name=l184 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2500 3500 0 0 {name=l185 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2540 3530 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 3500 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 3770 0 1 {name=l188 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 100 3800 0 0 {name=l189 sig_type=std_logic lab=AMPD}
C {lab_pin.sym} 140 3830 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 3800 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3830 0 1 {name=l192 sig_type=std_logic lab=TP}
C {lab_pin.sym} 500 3800 0 0 {name=l193 sig_type=std_logic lab=TP}
C {lab_pin.sym} 540 3770 0 1 {name=l194 sig_type=std_logic lab=TP}
C {lab_pin.sym} 540 3800 0 1 {name=l195 sig_type=std_logic lab=TP}
C {lab_pin.sym} 940 3830 0 1 {name=l196 sig_type=std_logic lab=TP}
C {lab_pin.sym} 900 3800 0 0 {name=l197 sig_type=std_logic lab=TP}
C {lab_pin.sym} 940 3770 0 1 {name=l198 sig_type=std_logic lab=TP}
C {lab_pin.sym} 940 3800 0 1 {name=l199 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1340 3770 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 3800 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 3830 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 3800 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 3770 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 3800 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 3830 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 3800 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3830 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3770 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 3800 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 3830 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 3770 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 3800 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 2610 0 1 {name=l214 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 3240 2610 0 1 {name=l215 sig_type=std_logic lab=AP}
C {lab_pin.sym} 3440 2610 0 1 {name=l216 sig_type=std_logic lab=BP}
C {lab_pin.sym} 3640 2610 0 1 {name=l217 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 3840 2610 0 1 {name=l218 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 4040 2610 0 1 {name=l219 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 4240 2610 0 1 {name=l220 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 4440 2610 0 1 {name=l221 sig_type=std_logic lab=AN}
C {lab_pin.sym} 4640 2610 0 1 {name=l222 sig_type=std_logic lab=BN}
C {lab_pin.sym} 4840 2610 0 1 {name=l223 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 3040 2770 0 1 {name=l224 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3240 2770 0 1 {name=l225 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 3440 2770 0 1 {name=l226 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 3640 2770 0 1 {name=l227 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3840 2770 0 1 {name=l228 sig_type=std_logic lab=TN}
C {lab_pin.sym} 4040 2770 0 1 {name=l229 sig_type=std_logic lab=TP3P}
C {lab_pin.sym} 4240 2770 0 1 {name=l230 sig_type=std_logic lab=TN3P}
C {lab_pin.sym} 4440 2770 0 1 {name=l231 sig_type=std_logic lab=TP3N}
C {lab_pin.sym} 4640 2770 0 1 {name=l232 sig_type=std_logic lab=TN3N}
C {lab_pin.sym} 450 0 0 1 {name=l233 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1430 -460 0 1 {name=l234 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1420 -210 0 1 {name=l235 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 110 0 1 {name=l236 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2220 -290 0 1 {name=l237 sig_type=std_logic lab=PARKP}
C {lab_pin.sym} 2620 -210 0 1 {name=l238 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2620 -50 0 1 {name=l239 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2620 70 0 1 {name=l240 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2620 210 0 1 {name=l241 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2620 390 0 1 {name=l242 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 4400 100 0 1 {name=l243 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 450 1500 0 1 {name=l244 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1430 1040 0 1 {name=l245 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1420 1290 0 1 {name=l246 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2220 1210 0 1 {name=l247 sig_type=std_logic lab=PARKN}
C {lab_pin.sym} 2620 1290 0 1 {name=l248 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2620 1450 0 1 {name=l249 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2620 1570 0 1 {name=l250 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2620 1710 0 1 {name=l251 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1480 2620 0 1 {name=l252 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 2080 2620 0 1 {name=l253 sig_type=std_logic lab=AMPD}
N 0 0 140 0 {}
N 140 0 260 0 {}
N 260 0 390 0 {}
N 140 0 140 130 {}
N 450 0 580 0 {}
N 580 0 920 0 {}
N 920 0 1240 0 {}
N 1240 0 1380 0 {}
N 580 0 580 130 {}
N 920 0 920 130 {}
N 1240 -460 1240 0 {}
N 1240 -460 1370 -460 {}
N 1430 -460 2120 -460 {}
N 2120 -460 2120 0 {}
N 1380 -80 1380 0 {}
N 1380 0 1380 80 {}
N 1420 -210 1420 -160 {}
N 1420 -160 1420 -110 {}
N 1420 -50 1420 0 {}
N 1420 0 1420 50 {}
N 1420 0 2120 0 {}
N 2120 0 2220 0 {}
N 2220 0 2580 0 {}
N 1780 -210 1780 -160 {}
N 1420 -160 1780 -160 {}
N 1420 110 1420 160 {}
N 1420 160 1420 210 {}
N 1420 160 1780 160 {}
N 1780 160 1780 210 {}
N 2220 -130 2220 0 {}
N 2220 -290 2220 -190 {}
N 2580 -240 2580 -80 {}
N 2580 -80 2580 0 {}
N 2620 -210 2620 -110 {}
N 2620 -50 2620 -20 {}
N 2620 -20 2620 10 {}
N 2980 -130 2980 -20 {}
N 2620 -20 2980 -20 {}
N 2980 -20 3320 -20 {}
N 3320 -80 3320 -20 {}
N 3320 -80 3440 -80 {}
N 2620 70 2620 110 {}
N 2620 110 2620 150 {}
N 2620 110 2980 110 {}
N 2980 110 2980 150 {}
N 2620 210 2620 260 {}
N 2620 260 2620 330 {}
N 2620 260 2980 260 {}
N 2980 210 2980 260 {}
N 2980 260 2980 330 {}
N 2980 260 3320 260 {}
N 3320 80 3320 260 {}
N 3320 80 3440 80 {}
N 2620 390 2620 490 {}
N 3480 -50 3480 0 {}
N 3480 0 3480 50 {}
N 3480 0 4020 0 {}
N 4020 0 4400 0 {}
N 4400 0 4900 0 {}
N 4900 0 5000 0 {}
N 3440 -270 3440 -220 {}
N 3440 -220 3480 -220 {}
N 3480 -220 3780 -220 {}
N 3780 -270 3780 -220 {}
N 3480 -220 3480 -110 {}
N 3440 220 3440 270 {}
N 3440 220 3480 220 {}
N 3480 220 3780 220 {}
N 3780 220 3780 270 {}
N 3480 110 3480 220 {}
N 4020 -50 4020 0 {}
N 4020 0 4020 50 {}
N 4400 0 4400 40 {}
N 4400 100 4400 170 {}
N 4400 170 4400 230 {}
N 4760 170 4760 230 {}
N 4400 170 4760 170 {}
N 260 -560 260 0 {}
N 260 -560 2520 -560 {}
N 2520 -560 2570 -560 {}
N 2520 -660 2520 -560 {}
N 2520 -660 2570 -660 {}
N 2630 -560 2680 -560 {}
N 2680 -560 4900 -560 {}
N 4900 -560 4900 0 {}
N 2680 -660 2680 -560 {}
N 2630 -660 2680 -660 {}
N 0 1500 140 1500 {}
N 140 1500 260 1500 {}
N 260 1500 390 1500 {}
N 140 1500 140 1630 {}
N 450 1500 580 1500 {}
N 580 1500 920 1500 {}
N 920 1500 1240 1500 {}
N 1240 1500 1380 1500 {}
N 580 1500 580 1630 {}
N 920 1500 920 1630 {}
N 1240 1040 1240 1500 {}
N 1240 1040 1370 1040 {}
N 1430 1040 2120 1040 {}
N 2120 1040 2120 1500 {}
N 1380 1420 1380 1500 {}
N 1380 1500 1380 1580 {}
N 1420 1290 1420 1340 {}
N 1420 1340 1420 1390 {}
N 1420 1450 1420 1500 {}
N 1420 1500 1420 1550 {}
N 1420 1500 2120 1500 {}
N 2120 1500 2220 1500 {}
N 2220 1500 2580 1500 {}
N 2220 1370 2220 1500 {}
N 2220 1210 2220 1310 {}
N 2580 1260 2580 1420 {}
N 2580 1420 2580 1500 {}
N 2620 1290 2620 1390 {}
N 2620 1450 2620 1480 {}
N 2620 1480 2620 1510 {}
N 2980 1370 2980 1480 {}
N 2620 1480 2980 1480 {}
N 2980 1480 3320 1480 {}
N 3320 1420 3320 1480 {}
N 3320 1420 3440 1420 {}
N 2620 1570 2620 1610 {}
N 2620 1610 2620 1650 {}
N 2620 1610 2980 1610 {}
N 2980 1610 2980 1650 {}
N 2620 1710 2620 1760 {}
N 2620 1760 2620 1830 {}
N 2620 1760 2980 1760 {}
N 2980 1710 2980 1760 {}
N 2980 1760 2980 1830 {}
N 2980 1760 3320 1760 {}
N 3320 1580 3320 1760 {}
N 3320 1580 3440 1580 {}
N 3480 1450 3480 1500 {}
N 3480 1500 3480 1550 {}
N 3480 1500 4020 1500 {}
N 4020 1500 4400 1500 {}
N 4400 1500 4900 1500 {}
N 4900 1500 5000 1500 {}
N 3440 1230 3440 1280 {}
N 3440 1280 3480 1280 {}
N 3480 1280 3780 1280 {}
N 3780 1230 3780 1280 {}
N 3480 1280 3480 1390 {}
N 3440 1720 3440 1770 {}
N 3440 1720 3480 1720 {}
N 3480 1720 3780 1720 {}
N 3780 1720 3780 1770 {}
N 3480 1610 3480 1720 {}
N 4020 1450 4020 1500 {}
N 4020 1500 4020 1550 {}
N 4400 1500 4400 1540 {}
N 260 940 260 1500 {}
N 260 940 2520 940 {}
N 2520 940 2570 940 {}
N 2520 840 2520 940 {}
N 2520 840 2570 840 {}
N 2630 940 2680 940 {}
N 2680 940 4900 940 {}
N 4900 940 4900 1500 {}
N 2680 840 2680 940 {}
N 2630 840 2680 840 {}
N 280 2620 280 2700 {}
N 280 2700 280 2780 {}
N 220 2700 280 2700 {}
N 320 2650 320 2700 {}
N 320 2700 320 2750 {}
N 320 2700 400 2700 {}
N 880 2620 880 2700 {}
N 880 2700 880 2780 {}
N 820 2700 880 2700 {}
N 920 2650 920 2700 {}
N 920 2700 920 2750 {}
N 920 2700 1000 2700 {}
N 1480 2620 1480 2700 {}
N 1480 2700 1480 2780 {}
N 1420 2700 1480 2700 {}
N 1520 2650 1520 2700 {}
N 1520 2700 1520 2750 {}
N 1520 2700 1600 2700 {}
N 2080 2620 2080 2700 {}
N 2080 2700 2080 2780 {}
N 2020 2700 2080 2700 {}
N 2120 2650 2120 2700 {}
N 2120 2700 2120 2750 {}
N 2120 2700 2200 2700 {}
T {P half} 0 -760 0 0 0.6 0.6 {}
T {lvt like the stage-1 PMOS, on G1
at the auto-zero point: caps the
stage-3 pull-up at a share of the
stage-1 current} 3900 -360 0 0 0.2 0.2 {}
T {same type and L as the stage-1
NMOS, caps the stage-3 pull-down
the same way} 3900 -300 0 0 0.2 0.2 {}
T {one device on G1P and one on G1N
per side, so the cap follows the
common mode only} 3900 -240 0 0 0.2 0.2 {}
T {N half} 0 740 0 0 0.6 0.6 {}
T {control gates} 0 2300 0 0 0.6 0.6 {}
T {second halves and dummies of the drawn stage, joined by their labels} 0 3300 0 0 0.4 0.4 {}
T {estimated wire loads (removed from the drawn stage)} 3000 2500 0 0 0.4 0.4 {}
T {Ring amplifier of the residue stage} 0 -1000 0 0 0.8 0.8 {}
T {Written by xschem/draw_schematics.py. Change the drawing there and rerun it.} 0 -920 0 0 0.35 0.35 {}
