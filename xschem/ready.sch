v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 200 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 240 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 280 0 0 {name=p3 lab=CLKC}
C {opin.sym} -400 320 0 0 {name=p4 lab=READY}
C {opin.sym} -400 360 0 0 {name=p5 lab=FORCE}
C {iopin.sym} -400 400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {nor, first half} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l5 lab=NDEC}
C {lab_pin.sym} 440 170 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 400 200 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 440 200 0 1 {name=l8 lab=VDD}
T {nor, first half} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=N2}
C {lab_pin.sym} 860 170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
T {nor, mirrored half} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 lab=NDEC}
C {lab_pin.sym} 1280 170 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 1280 200 0 1 {name=l16 lab=VDD}
T {nor, mirrored half} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l17 lab=NDEC}
C {lab_pin.sym} 1700 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 1700 200 0 1 {name=l20 lab=VSS}
T {nor} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l21 lab=NDEC}
C {lab_pin.sym} 2120 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 2120 200 0 1 {name=l24 lab=VSS}
T {nor} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MD0P W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=ND1}
C {lab_pin.sym} 20 390 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l27 lab=NDEC}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=VDD}
T {Q set-up delay} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MD0N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l29 lab=ND1}
C {lab_pin.sym} 440 450 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 420 0 0 {name=l31 lab=NDEC}
C {lab_pin.sym} 440 420 0 1 {name=l32 lab=VSS}
T {Q set-up delay} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=MD1P W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l33 lab=ND2}
C {lab_pin.sym} 860 390 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l35 lab=ND1}
C {lab_pin.sym} 860 420 0 1 {name=l36 lab=VDD}
T {Q set-up delay} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 420 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l37 lab=ND2}
C {lab_pin.sym} 1280 450 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1240 420 0 0 {name=l39 lab=ND1}
C {lab_pin.sym} 1280 420 0 1 {name=l40 lab=VSS}
T {Q set-up delay} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 420 0 0 {name=M7 W=2.5 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l41 lab=R1}
C {lab_pin.sym} 1700 390 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1660 420 0 0 {name=l43 lab=NDEC}
C {lab_pin.sym} 1700 420 0 1 {name=l44 lab=VDD}
T {nor, drives the logic and the timer} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 420 0 0 {name=M8 W=2.5 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l45 lab=READY}
C {lab_pin.sym} 2120 390 0 1 {name=l46 lab=R1}
C {lab_pin.sym} 2080 420 0 0 {name=l47 lab=ND2}
C {lab_pin.sym} 2120 420 0 1 {name=l48 lab=VDD}
T {nor, drives the logic and the timer} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=RDN}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l51 lab=NDEC}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {nor, drives the logic and the timer} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l53 lab=RDN}
C {lab_pin.sym} 440 670 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 400 640 0 0 {name=l55 lab=ND2}
C {lab_pin.sym} 440 640 0 1 {name=l56 lab=VSS}
T {nor, drives the logic and the timer} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=M11 W=4 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l57 lab=G}
C {lab_pin.sym} 860 610 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l59 lab=CLKC}
C {lab_pin.sym} 860 640 0 1 {name=l60 lab=VDD}
T {refill, wide: G must be back at VDD within the shortest CLKC low time, even after a decision that came just before the guard} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 640 0 0 {name=R1 W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 610 0 0 {name=l61 lab=G}
C {lab_pin.sym} 1260 670 0 0 {name=l62 lab=GR}
C {lab_pin.sym} 1240 640 0 0 {name=l63 lab=VSS}
T {guard time} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l64 lab=GR}
C {lab_pin.sym} 1700 670 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1660 640 0 0 {name=l66 lab=CLKC}
C {lab_pin.sym} 1700 640 0 1 {name=l67 lab=VSS}
T {starts the guard} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CG0 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l68 lab=G}
C {lab_pin.sym} 2100 670 0 0 {name=l69 lab=VSS}
T {guard time} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=M13 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l70 lab=GB}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -20 860 0 0 {name=l72 lab=G}
C {lab_pin.sym} 20 860 0 1 {name=l73 lab=VDD}
T {end of the guard time} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l74 lab=GB}
C {lab_pin.sym} 440 890 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 400 860 0 0 {name=l76 lab=G}
C {lab_pin.sym} 440 860 0 1 {name=l77 lab=VSS}
T {end of the guard time} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 860 0 0 {name=M15 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l78 lab=FB}
C {lab_pin.sym} 860 830 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 820 860 0 0 {name=l80 lab=GB}
C {lab_pin.sym} 860 860 0 1 {name=l81 lab=VDD}
T {nand} 900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 860 0 0 {name=M16 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 890 0 1 {name=l82 lab=FB}
C {lab_pin.sym} 1280 830 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1240 860 0 0 {name=l84 lab=NDEC}
C {lab_pin.sym} 1280 860 0 1 {name=l85 lab=VDD}
T {nand} 1320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l86 lab=FB}
C {lab_pin.sym} 1700 890 0 1 {name=l87 lab=F1}
C {lab_pin.sym} 1660 860 0 0 {name=l88 lab=GB}
C {lab_pin.sym} 1700 860 0 1 {name=l89 lab=VSS}
T {nand} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 860 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l90 lab=F1}
C {lab_pin.sym} 2120 890 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2080 860 0 0 {name=l92 lab=NDEC}
C {lab_pin.sym} 2120 860 0 1 {name=l93 lab=VSS}
T {nand} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M19 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l94 lab=FORCE}
C {lab_pin.sym} 20 1050 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l96 lab=FB}
C {lab_pin.sym} 20 1080 0 1 {name=l97 lab=VDD}
T {inverter} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l98 lab=FORCE}
C {lab_pin.sym} 440 1110 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 400 1080 0 0 {name=l100 lab=FB}
C {lab_pin.sym} 440 1080 0 1 {name=l101 lab=VSS}
T {inverter} 480 1000 0 0 0.2 0.2 {}
C {parax_cap.sym} 840 1080 0 0 {name=CP1 gnd=VSS value=1f m=1}
C {lab_pin.sym} 840 1070 0 0 {name=l102 lab=NDEC}
C {parax_cap.sym} 1260 1080 0 0 {name=CP2 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l103 lab=READY}
C {parax_cap.sym} 1680 1080 0 0 {name=CP3 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l104 lab=G}
C {parax_cap.sym} 2100 1080 0 0 {name=CP4 gnd=VSS value=1f m=1}
C {lab_pin.sym} 2100 1070 0 0 {name=l105 lab=FORCE}
T {PMOS at 0.18 um wherever power-down leaves one off across the supply, because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C. The latch, reset and NOR PMOS see no drain voltage in power-down and stay at 0.15 um for speed at ss} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=lM211 lab=READY}
C {lab_pin.sym} 20 1330 0 1 {name=lM212 lab=RDN}
C {lab_pin.sym} -20 1300 0 0 {name=lM213 lab=CLKCB}
C {lab_pin.sym} 20 1300 0 1 {name=lM214 lab=VSS}
T {READY falls only while CLKC is low} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M22 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=lM221 lab=VDD}
C {lab_pin.sym} 440 1330 0 1 {name=lM222 lab=CLKCB}
C {lab_pin.sym} 400 1300 0 0 {name=lM223 lab=CLKC}
C {lab_pin.sym} 440 1300 0 1 {name=lM224 lab=VDD}
T {CLKC inverted} 480 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=lM231 lab=CLKCB}
C {lab_pin.sym} 860 1330 0 1 {name=lM232 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=lM233 lab=CLKC}
C {lab_pin.sym} 860 1300 0 1 {name=lM234 lab=VSS}
T {CLKC inverted} 900 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=M24 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=lM241 lab=VDD}
C {lab_pin.sym} 1280 1330 0 1 {name=lM242 lab=RB}
C {lab_pin.sym} 1240 1300 0 0 {name=lM243 lab=READY}
C {lab_pin.sym} 1280 1300 0 1 {name=lM244 lab=VDD}
T {READY inverted for the keepers} 1320 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=lM251 lab=RB}
C {lab_pin.sym} 1700 1330 0 1 {name=lM252 lab=VSS}
C {lab_pin.sym} 1660 1300 0 0 {name=lM253 lab=READY}
C {lab_pin.sym} 1700 1300 0 1 {name=lM254 lab=VSS}
T {READY inverted for the keepers} 1740 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=lM261 lab=VDD}
C {lab_pin.sym} 2120 1330 0 1 {name=lM262 lab=READY}
C {lab_pin.sym} 2080 1300 0 0 {name=lM263 lab=RB}
C {lab_pin.sym} 2120 1300 0 1 {name=lM264 lab=VDD}
T {weak keeper, holds READY high until CLKC falls} 2160 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=lM271 lab=READY}
C {lab_pin.sym} 20 1550 0 1 {name=lM272 lab=VSS}
C {lab_pin.sym} -20 1520 0 0 {name=lM273 lab=RB}
C {lab_pin.sym} 20 1520 0 1 {name=lM274 lab=VSS}
T {weak keeper, holds READY low while CLKC is high} 60 1440 0 0 0.2 0.2 {}
T {READY is a latch: set by a decision, cleared only while CLKC is low, so a comparator that hovers near metastability gives one whole READY pulse or none, never a runt that the logic takes and the sartimer misses} 0 -150 0 0 0.3 0.3 {}
