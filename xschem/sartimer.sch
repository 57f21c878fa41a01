v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 200 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 240 0 0 {name=p2 lab=HOLD}
C {ipin.sym} -400 280 0 0 {name=p3 lab=READY}
C {opin.sym} -400 320 0 0 {name=p4 lab=CLKC}
C {iopin.sym} -400 360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=4 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=READYB}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=READY}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {drives the refill and the discharge switch} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 lab=READYB}
C {lab_pin.sym} 440 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l7 lab=READY}
C {lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
T {drives the refill and the discharge switch} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M3 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=EHB}
C {lab_pin.sym} 860 170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
T {nand} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=M4 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 lab=EHB}
C {lab_pin.sym} 1280 170 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=HOLDD}
C {lab_pin.sym} 1280 200 0 1 {name=l16 lab=VDD}
T {nand} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l17 lab=EHB}
C {lab_pin.sym} 1700 230 0 1 {name=l18 lab=E1}
C {lab_pin.sym} 1660 200 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 1700 200 0 1 {name=l20 lab=VSS}
T {nand} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l21 lab=E1}
C {lab_pin.sym} 2120 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l23 lab=HOLDD}
C {lab_pin.sym} 2120 200 0 1 {name=l24 lab=VSS}
T {nand} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M7 W=1.5 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=EH}
C {lab_pin.sym} 20 390 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l27 lab=EHB}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=VDD}
T {inverter} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=M8 W=0.75 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l29 lab=EH}
C {lab_pin.sym} 440 450 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 420 0 0 {name=l31 lab=EHB}
C {lab_pin.sym} 440 420 0 1 {name=l32 lab=VSS}
T {inverter} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=M9 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 860 390 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l35 lab=EH}
C {lab_pin.sym} 860 420 0 1 {name=l36 lab=VDD}
T {holds the unit full while EN or HOLD is low} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 420 0 0 {name=M10 W=3 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1280 390 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1240 420 0 0 {name=l39 lab=READYB}
C {lab_pin.sym} 1280 420 0 1 {name=l40 lab=VDD}
T {refills the unit within the READY pulse} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 420 0 0 {name=C1 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1680 450 0 0 {name=l42 lab=VSS}
T {about 60 fF, with R1 about 2 ns at every corner} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 420 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 390 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 2100 450 0 0 {name=l44 lab=RN}
C {lab_pin.sym} 2080 420 0 0 {name=l45 lab=VSS}
T {sets the settle delay; poly moves only 17 % from ss to ff} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l46 lab=RN}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=RM}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=READYB}
C {lab_pin.sym} 20 640 0 1 {name=l49 lab=VSS}
T {wide, so R1 alone sets the discharge} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l50 lab=RM}
C {lab_pin.sym} 440 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 400 640 0 0 {name=l52 lab=EH}
C {lab_pin.sym} 440 640 0 1 {name=l53 lab=VSS}
T {wide, so it adds little to R1} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=M13 W=1.68 L=0.35 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l54 lab=YB}
C {lab_pin.sym} 860 610 0 1 {name=l55 lab=YP}
C {lab_pin.sym} 820 640 0 0 {name=l56 lab=Y}
C {lab_pin.sym} 860 640 0 1 {name=l57 lab=VDD}
T {low threshold, so the trip point stays near mid-supply at ss and -40 C} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l58 lab=YB}
C {lab_pin.sym} 1280 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1240 640 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 1280 640 0 1 {name=l61 lab=VSS}
T {detects the half-discharged unit} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=M15 W=2 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l62 lab=Z}
C {lab_pin.sym} 1700 610 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l64 lab=YB}
C {lab_pin.sym} 1700 640 0 1 {name=l65 lab=VDD}
T {nand} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M16 W=2 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l66 lab=Z}
C {lab_pin.sym} 2120 610 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l68 lab=EH}
C {lab_pin.sym} 2120 640 0 1 {name=l69 lab=VDD}
T {nand} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l70 lab=Z}
C {lab_pin.sym} 20 890 0 1 {name=l71 lab=Z1}
C {lab_pin.sym} -20 860 0 0 {name=l72 lab=YB}
C {lab_pin.sym} 20 860 0 1 {name=l73 lab=VSS}
T {nand} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 860 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l74 lab=Z1}
C {lab_pin.sym} 440 890 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 400 860 0 0 {name=l76 lab=EH}
C {lab_pin.sym} 440 860 0 1 {name=l77 lab=VSS}
T {nand} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 860 0 0 {name=M19 W=6 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l78 lab=C1}
C {lab_pin.sym} 860 830 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 820 860 0 0 {name=l80 lab=READY}
C {lab_pin.sym} 860 860 0 1 {name=l81 lab=VDD}
T {drives the comparator clock} 900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 860 0 0 {name=M20 W=6 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 890 0 1 {name=l82 lab=CLKC}
C {lab_pin.sym} 1280 830 0 1 {name=l83 lab=C1}
C {lab_pin.sym} 1240 860 0 0 {name=l84 lab=Z}
C {lab_pin.sym} 1280 860 0 1 {name=l85 lab=VDD}
T {drives the comparator clock} 1320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l86 lab=CLKC}
C {lab_pin.sym} 1700 890 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1660 860 0 0 {name=l88 lab=READY}
C {lab_pin.sym} 1700 860 0 1 {name=l89 lab=VSS}
T {drives the comparator clock} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 860 0 0 {name=M22 W=3 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l90 lab=CLKC}
C {lab_pin.sym} 2120 890 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2080 860 0 0 {name=l92 lab=Z}
C {lab_pin.sym} 2120 860 0 1 {name=l93 lab=VSS}
T {drives the comparator clock} 2160 780 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1080 0 0 {name=CP1 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l94 lab=Y}
C {parax_cap.sym} 420 1080 0 0 {name=CP2 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 420 1070 0 0 {name=l95 lab=RN}
C {parax_cap.sym} 840 1080 0 0 {name=CP3 gnd=VSS value=2f m=1}
C {lab_pin.sym} 840 1070 0 0 {name=l96 lab=CLKC}
T {HOLD delayed about 1 ns at ss, so that the first decision also waits out the residue stage's output reset} 0 1200 0 0 0.2 0.2 {}
C {gates/inverter.sym} 0 1300 0 0 {name=x1 WN=0.42 WP=0.84 L=1}
C {lab_pin.sym} -40 1300 0 0 {name=l97 lab=HOLD}
C {lab_pin.sym} 40 1300 0 1 {name=l98 lab=HOLDB}
C {lab_pin.sym} 0 1260 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 0 1340 0 0 {name=l100 lab=VSS}
C {gates/inverter.sym} 200 1300 0 0 {name=x2 WN=0.42 WP=0.84 L=1}
C {lab_pin.sym} 160 1300 0 0 {name=l101 lab=HOLDB}
C {lab_pin.sym} 240 1300 0 1 {name=l102 lab=HOLDD}
C {lab_pin.sym} 200 1260 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 200 1340 0 0 {name=l104 lab=VSS}
T {header: cuts the low-threshold leakage of M13 outside a search} 400 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M23 W=3.36 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l105 lab=YP}
C {lab_pin.sym} 440 1270 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=l107 lab=EHB}
C {lab_pin.sym} 440 1300 0 1 {name=l108 lab=VDD}
T {every PMOS at 0.18 um or longer, because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C in power-down} 0 -200 0 0 0.3 0.3 {}
