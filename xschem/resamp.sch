v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=TOPN}
C {opin.sym} -400 -560 0 0 {name=p3 lab=VOUTP}
C {opin.sym} -400 -540 0 0 {name=p4 lab=VOUTN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=AMP}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=AZ}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=PD}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=VCM}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter, light gate load} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI2 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {L=0.3: off in power-down, cuts its leak} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MO1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=ORX}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {NOR pull-up, twice the pull-down} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MO2 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=ORX}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {NOR pull-up, twice the pull-down} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MO3 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NOR pull-down, L=0.3 to cut its power-down leak} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MO4 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NOR pull-down, L=0.3 to cut its power-down leak} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MO5 W=1 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives the tail switch, L=0.3 to cut its power-down leak} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MO6 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l31 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the tail switch, minimum} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M1T1 W=8 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l37 sig_type=std_logic lab=TP}
C {lab_pin.sym} 320 170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l39 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 320 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {lvt triode tail, half the pair width; its gate on O1 keeps headroom at ss} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M1T2 W=8 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l41 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 170 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l43 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 620 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {lvt triode tail, half the pair width; its gate on O1 keeps headroom at ss} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M1C W=4 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l45 sig_type=std_logic lab=TP}
C {lab_pin.sym} 920 170 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l47 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {lvt CMFB tail, half a triode tail to keep the CM loop below the DM loop} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M1PP W=16 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l49 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1220 170 0 1 {name=l50 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1180 200 0 0 {name=l51 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1220 200 0 1 {name=l52 sig_type=std_logic lab=TP}
T {lvt at its minimum L: gate at the trip point, on at ss and -40 C} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=M1PN W=16 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l53 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1520 170 0 1 {name=l54 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1480 200 0 0 {name=l55 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1520 200 0 1 {name=l56 sig_type=std_logic lab=TP}
T {lvt at its minimum L: gate at the trip point, on at ss and -40 C} 1560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M1NP W=6 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1820 230 0 1 {name=l58 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1780 200 0 0 {name=l59 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1820 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {L=0.5 lvt for gain, width puts the trip near mid-supply} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M1NN W=6 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 2120 230 0 1 {name=l62 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2080 200 0 0 {name=l63 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 2120 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {L=0.5 lvt for gain, width puts the trip near mid-supply} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1S W=12 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 430 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {switch, under 20 mV drop} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MZP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l69 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 320 430 0 1 {name=l70 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 280 400 0 0 {name=l71 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 320 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {lvt: charges C_AZ in a few ns at ss; injection cancels between sides} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l73 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 620 370 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l75 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 620 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {minimum inverter, light gate load} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MI4 W=0.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l77 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 430 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l79 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {L=0.3: off in power-down, cuts its leak} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MZDP W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1220 430 0 1 {name=l82 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1180 400 0 0 {name=l83 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1220 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the switch charge} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MZDN W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l85 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1520 430 0 1 {name=l86 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1480 400 0 0 {name=l87 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1520 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the switch charge} 1560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MZN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1820 430 0 1 {name=l90 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1780 400 0 0 {name=l91 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1820 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {lvt: charges C_AZ in a few ns at ss; injection cancels between sides} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=CAZP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l93 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 2100 430 0 0 {name=l94 sig_type=std_logic lab=TOPP}
T {about 0.25 pF: start-up at ss against kT/C} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CAZN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l95 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 0 630 0 0 {name=l96 sig_type=std_logic lab=TOPN}
T {about 0.25 pF: start-up at ss against kT/C} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CF1P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l97 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 300 630 0 0 {name=l98 sig_type=std_logic lab=VOUTP}
T {equal to the cdac1 unit, gain 16} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CF2P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l99 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 600 630 0 0 {name=l100 sig_type=std_logic lab=VOUTP}
T {equal to the cdac1 unit, gain 16} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CF1N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l101 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 900 630 0 0 {name=l102 sig_type=std_logic lab=VOUTN}
T {equal to the cdac1 unit, gain 16} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CF2N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l103 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 630 0 0 {name=l104 sig_type=std_logic lab=VOUTN}
T {equal to the cdac1 unit, gain 16} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M2T1 W=3 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l109 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 1820 570 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l111 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1820 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {half of the stage-1 tail, so the trip tracks stage 1} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M2T2 W=3 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l113 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2120 570 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l115 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 2120 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {half of the stage-1 tail, so the trip tracks stage 1} 2160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2F W=6.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l117 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 20 830 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l119 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {switch, under 20 mV drop} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M2PP W=6 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l121 sig_type=std_logic lab=AP}
C {lab_pin.sym} 320 770 0 1 {name=l122 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 280 800 0 0 {name=l123 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 320 800 0 1 {name=l124 sig_type=std_logic lab=TP2}
T {half of the stage-1 PMOS} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RBP W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l125 sig_type=std_logic lab=AP}
C {lab_pin.sym} 600 830 0 0 {name=l126 sig_type=std_logic lab=RP}
C {lab_pin.sym} 580 800 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {R_B with the switch below it: dead zone of stage 3} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M2SP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l128 sig_type=std_logic lab=BP}
C {lab_pin.sym} 920 830 0 1 {name=l129 sig_type=std_logic lab=RP}
C {lab_pin.sym} 880 800 0 0 {name=l130 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 920 800 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {opens R_B while parked, part of R_B when on} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M2QP W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l132 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 770 0 1 {name=l133 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1180 800 0 0 {name=l134 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 1220 800 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {passes B above mid-supply} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M2NP W=2.25 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l136 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1520 830 0 1 {name=l137 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 1480 800 0 0 {name=l138 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1520 800 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {half of the stage-1 NMOS} 1560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M2KP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l140 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1820 770 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l142 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1820 800 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {parks the stage-3 PMOS off, minimum} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M2LP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l144 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2120 830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l146 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 2120 800 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {parks the stage-3 NMOS off, minimum} 2160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M3PP W=8 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l148 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 20 970 0 1 {name=l149 sig_type=std_logic lab=TP3P}
C {lab_pin.sym} -20 1000 0 0 {name=l150 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 1000 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {lvt, L=0.5, same type as stage 2 so the dead zone tracks it} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=M3NP W=2.5 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l152 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 320 1030 0 1 {name=l153 sig_type=std_logic lab=TN3P}
C {lab_pin.sym} 280 1000 0 0 {name=l154 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1000 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {lvt, L=1: output resistance; same type as stage 2 so the dead zone tracks it} 360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MHNP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l156 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 620 1030 0 1 {name=l157 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 1000 0 0 {name=l158 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 620 1000 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {resets the output and Cf in 25 ns at ss} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MHPP W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l160 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 920 970 0 1 {name=l161 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 1000 0 0 {name=l162 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 920 1000 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {resets the output and Cf in 25 ns at ss} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CSP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l164 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1200 1030 0 0 {name=l165 sig_type=std_logic lab=VOUTP}
T {about 60 fF, swamps the tail kick on CMX} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MDGP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l166 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1520 1030 0 1 {name=l167 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 1000 0 0 {name=l168 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 1000 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {power-down reset, minimum} 1560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MDTP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l170 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1820 1030 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 1000 0 0 {name=l172 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 1000 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {power-down reset, minimum} 1860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MUOP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1030 0 1 {name=l175 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 2080 1000 0 0 {name=l176 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 1000 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {parks O1 at VDD while stage 1 is off, so the tails are off too; 1 um holds O1 through the VCM step (0.42 um left 1.4 mV on the top plates at ss)} 2160 940 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1200 0 0 {name=CW1P gnd=VSS value=2f m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l178 sig_type=std_logic lab=O1P}
C {parax_cap.sym} 300 1200 0 0 {name=CW2P gnd=VSS value=2f m=1}
C {lab_pin.sym} 300 1190 0 0 {name=l179 sig_type=std_logic lab=AP}
C {parax_cap.sym} 600 1200 0 0 {name=CW3P gnd=VSS value=2f m=1}
C {lab_pin.sym} 600 1190 0 0 {name=l180 sig_type=std_logic lab=BP}
C {parax_cap.sym} 900 1200 0 0 {name=CW4P gnd=VSS value=6f m=1}
C {lab_pin.sym} 900 1190 0 0 {name=l181 sig_type=std_logic lab=VOUTP}
C {parax_cap.sym} 1200 1200 0 0 {name=CW5P gnd=VSS value=2f m=1}
C {lab_pin.sym} 1200 1190 0 0 {name=l182 sig_type=std_logic lab=G1P}
C {parax_cap.sym} 1500 1200 0 0 {name=CW6P gnd=VSS value=4f m=1}
C {lab_pin.sym} 1500 1190 0 0 {name=l183 sig_type=std_logic lab=TOPP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=M2PN W=6 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l184 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1820 1170 0 1 {name=l185 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 1780 1200 0 0 {name=l186 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1820 1200 0 1 {name=l187 sig_type=std_logic lab=TP2}
T {half of the stage-1 PMOS} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=RBN W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l188 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2100 1230 0 0 {name=l189 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2080 1200 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {R_B with the switch below it: dead zone of stage 3} 2160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M2SN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l191 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 1430 0 1 {name=l192 sig_type=std_logic lab=RN}
C {lab_pin.sym} -20 1400 0 0 {name=l193 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 1400 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {opens R_B while parked, part of R_B when on} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M2QN W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l195 sig_type=std_logic lab=BN}
C {lab_pin.sym} 320 1370 0 1 {name=l196 sig_type=std_logic lab=RN}
C {lab_pin.sym} 280 1400 0 0 {name=l197 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 320 1400 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {passes B above mid-supply} 360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=M2NN W=2.25 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l199 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 1430 0 1 {name=l200 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 580 1400 0 0 {name=l201 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 620 1400 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {half of the stage-1 NMOS} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M2KN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l203 sig_type=std_logic lab=AN}
C {lab_pin.sym} 920 1370 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l205 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 920 1400 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {parks the stage-3 PMOS off, minimum} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M2LN W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l207 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1220 1430 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l209 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 1220 1400 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {parks the stage-3 NMOS off, minimum} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=M3PN W=8 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l211 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1520 1370 0 1 {name=l212 sig_type=std_logic lab=TP3N}
C {lab_pin.sym} 1480 1400 0 0 {name=l213 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1520 1400 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {lvt, L=0.5, same type as stage 2 so the dead zone tracks it} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1400 0 0 {name=M3NN W=2.5 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l215 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1820 1430 0 1 {name=l216 sig_type=std_logic lab=TN3N}
C {lab_pin.sym} 1780 1400 0 0 {name=l217 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1820 1400 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {lvt, L=1: output resistance; same type as stage 2 so the dead zone tracks it} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1400 0 0 {name=MHNN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l219 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2120 1430 0 1 {name=l220 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2080 1400 0 0 {name=l221 sig_type=std_logic lab=AMPB}
C {lab_pin.sym} 2120 1400 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {resets the output and Cf in 25 ns at ss} 2160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MHPN W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l223 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 20 1570 0 1 {name=l224 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 1600 0 0 {name=l225 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 1600 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {resets the output and Cf in 25 ns at ss} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CSN model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l227 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 300 1630 0 0 {name=l228 sig_type=std_logic lab=VOUTN}
T {about 60 fF, swamps the tail kick on CMX} 360 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=MDGN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l229 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 620 1630 0 1 {name=l230 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 1600 0 0 {name=l231 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 1600 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {power-down reset, minimum} 660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1600 0 0 {name=MDTN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l233 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 920 1630 0 1 {name=l234 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 1600 0 0 {name=l235 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 1600 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {power-down reset, minimum} 960 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MUON W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1630 0 1 {name=l238 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1180 1600 0 0 {name=l239 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1600 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {parks O1 at VDD while stage 1 is off, so the tails are off too; 1 um holds O1 through the VCM step (0.42 um left 1.4 mV on the top plates at ss)} 1260 1540 0 0 0.2 0.2 {}
C {parax_cap.sym} 1500 1600 0 0 {name=CW1N gnd=VSS value=2f m=1}
C {lab_pin.sym} 1500 1590 0 0 {name=l241 sig_type=std_logic lab=O1N}
C {parax_cap.sym} 1800 1600 0 0 {name=CW2N gnd=VSS value=2f m=1}
C {lab_pin.sym} 1800 1590 0 0 {name=l242 sig_type=std_logic lab=AN}
C {parax_cap.sym} 2100 1600 0 0 {name=CW3N gnd=VSS value=2f m=1}
C {lab_pin.sym} 2100 1590 0 0 {name=l243 sig_type=std_logic lab=BN}
C {parax_cap.sym} 0 1800 0 0 {name=CW4N gnd=VSS value=6f m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l244 sig_type=std_logic lab=VOUTN}
C {parax_cap.sym} 300 1800 0 0 {name=CW5N gnd=VSS value=2f m=1}
C {lab_pin.sym} 300 1790 0 0 {name=l245 sig_type=std_logic lab=G1N}
C {parax_cap.sym} 600 1800 0 0 {name=CW6N gnd=VSS value=4f m=1}
C {lab_pin.sym} 600 1790 0 0 {name=l246 sig_type=std_logic lab=TOPN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=MCZ W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l247 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 920 1830 0 1 {name=l248 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 1800 0 0 {name=l249 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 1800 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {CMFB refresh, lvt for 0.8 V at ss} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MCD W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l251 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1220 1830 0 1 {name=l252 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 1800 0 0 {name=l253 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1800 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {CMFB reset in power-down} 1260 1740 0 0 0.2 0.2 {}
C {parax_cap.sym} 1500 1800 0 0 {name=CW7 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1500 1790 0 0 {name=l255 sig_type=std_logic lab=CMX}
C {parax_cap.sym} 1800 1800 0 0 {name=CW8 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1800 1790 0 0 {name=l256 sig_type=std_logic lab=TP}
C {parax_cap.sym} 2100 1800 0 0 {name=CW9 gnd=VSS value=1f m=1}
C {lab_pin.sym} 2100 1790 0 0 {name=l257 sig_type=std_logic lab=TN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MLPP W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l401 sig_type=std_logic lab=TP3P}
C {lab_pin.sym} -20 2100 0 0 {name=l402 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 20 2070 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2300 0 0 {name=MKPP W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l405 sig_type=std_logic lab=TN3P}
C {lab_pin.sym} -20 2300 0 0 {name=l406 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 20 2330 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2300 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=MLPN W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l409 sig_type=std_logic lab=TP3P}
C {lab_pin.sym} 380 2100 0 0 {name=l410 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 420 2070 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2100 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2300 0 0 {name=MKPN W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l413 sig_type=std_logic lab=TN3P}
C {lab_pin.sym} 380 2300 0 0 {name=l414 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 420 2330 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2300 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=MLNP W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2130 0 1 {name=l417 sig_type=std_logic lab=TP3N}
C {lab_pin.sym} 780 2100 0 0 {name=l418 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 820 2070 0 1 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2100 0 1 {name=l420 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2300 0 0 {name=MKNP W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l421 sig_type=std_logic lab=TN3N}
C {lab_pin.sym} 780 2300 0 0 {name=l422 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 820 2330 0 1 {name=l423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2300 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MLNN W=1 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l425 sig_type=std_logic lab=TP3N}
C {lab_pin.sym} 1180 2100 0 0 {name=l426 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1220 2070 0 1 {name=l427 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2100 0 1 {name=l428 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2300 0 0 {name=MKNN W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l429 sig_type=std_logic lab=TN3N}
C {lab_pin.sym} 1180 2300 0 0 {name=l430 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1220 2330 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2300 0 1 {name=l432 sig_type=std_logic lab=VSS}
T {lvt like the stage-1 PMOS, on G1 at the auto-zero point: caps the stage-3 pull-up at a share of the stage-1 current} 60 2020 0 0 0.2 0.2 {}
T {same type and L as the stage-1 NMOS, caps the stage-3 pull-down the same way} 60 2220 0 0 0.2 0.2 {}
T {one device on G1P and one on G1N per side, so the cap follows the common mode only} 60 2420 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 2110 0 0 {name=CW10 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1800 2100 0 0 {name=l433 sig_type=std_logic lab=TP3P}
C {parax_cap.sym} 2000 2110 0 0 {name=CW11 gnd=VSS value=1f m=1}
C {lab_pin.sym} 2000 2100 0 0 {name=l434 sig_type=std_logic lab=TN3P}
C {parax_cap.sym} 2200 2110 0 0 {name=CW12 gnd=VSS value=1f m=1}
C {lab_pin.sym} 2200 2100 0 0 {name=l435 sig_type=std_logic lab=TP3N}
C {parax_cap.sym} 2400 2110 0 0 {name=CW13 gnd=VSS value=1f m=1}
C {lab_pin.sym} 2400 2100 0 0 {name=l436 sig_type=std_logic lab=TN3N}
