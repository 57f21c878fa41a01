v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 240 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 280 0 0 {name=p3 lab=CLKC}
C {ipin.sym} -400 320 0 0 {name=p4 lab=FORCE}
C {opin.sym} -400 360 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 400 0 0 {name=p6 lab=OUTN}
C {opin.sym} -400 440 0 0 {name=p7 lab=Q}
C {iopin.sym} -400 480 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=CLKC}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {tail switch} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=M3 W=7 L=0.7 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 440 230 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 400 200 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
T {pair area sets the offset} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M4 W=7 L=0.7 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 860 230 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 820 200 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
T {pair area sets the offset} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 1280 230 0 1 {name=l14 lab=DP}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 1280 200 0 1 {name=l16 lab=VSS}
T {latch} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 1700 230 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 1660 200 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 1700 200 0 1 {name=l20 lab=VSS}
T {latch} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 2120 170 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l23 lab=XN}
C {lab_pin.sym} 2120 200 0 1 {name=l24 lab=VDD}
T {latch} 2160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 20 390 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=VDD}
T {latch} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 440 390 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 400 420 0 0 {name=l31 lab=CLKC}
C {lab_pin.sym} 440 420 0 1 {name=l32 lab=VDD}
T {reset} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 860 390 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l35 lab=CLKC}
C {lab_pin.sym} 860 420 0 1 {name=l36 lab=VDD}
T {reset} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 420 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l37 lab=DP}
C {lab_pin.sym} 1280 390 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1240 420 0 0 {name=l39 lab=CLKC}
C {lab_pin.sym} 1280 420 0 1 {name=l40 lab=VDD}
T {reset} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 420 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 1700 390 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1660 420 0 0 {name=l43 lab=CLKC}
C {lab_pin.sym} 1700 420 0 1 {name=l44 lab=VDD}
T {reset} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 2120 450 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 420 0 0 {name=l47 lab=FORCE}
C {lab_pin.sym} 2120 420 0 1 {name=l48 lab=VSS}
T {ends a tie towards OUTN} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=XP}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {dummy for M15} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=M17 W=0.75 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 440 610 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 400 640 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 440 640 0 1 {name=l56 lab=VDD}
T {low threshold} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 860 670 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l59 lab=XP}
C {lab_pin.sym} 860 640 0 1 {name=l60 lab=VSS}
T {low threshold} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=M19 W=0.75 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1280 610 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1240 640 0 0 {name=l63 lab=XN}
C {lab_pin.sym} 1280 640 0 1 {name=l64 lab=VDD}
T {low threshold} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1700 670 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1660 640 0 0 {name=l67 lab=XN}
C {lab_pin.sym} 1700 640 0 1 {name=l68 lab=VSS}
T {low threshold} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M21 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l69 lab=OPB}
C {lab_pin.sym} 2120 610 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l71 lab=OUTP}
C {lab_pin.sym} 2120 640 0 1 {name=l72 lab=VDD}
T {inverter} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=OPB}
C {lab_pin.sym} 20 890 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -20 860 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 20 860 0 1 {name=l76 lab=VSS}
T {inverter} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 860 0 0 {name=M23 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 890 0 1 {name=l77 lab=ONB}
C {lab_pin.sym} 440 830 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 400 860 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 440 860 0 1 {name=l80 lab=VDD}
T {matches the load of M21 and M22} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l81 lab=ONB}
C {lab_pin.sym} 860 890 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 820 860 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 860 860 0 1 {name=l84 lab=VSS}
T {matches the load of M21 and M22} 900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 860 0 0 {name=M25 W=2 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 890 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1280 830 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1240 860 0 0 {name=l87 lab=OPB}
C {lab_pin.sym} 1280 860 0 1 {name=l88 lab=VDD}
T {sets Q} 1320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1700 890 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1660 860 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1700 860 0 1 {name=l92 lab=VSS}
T {clears Q} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 860 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2120 890 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2080 860 0 0 {name=l95 lab=OUTP}
C {lab_pin.sym} 2120 860 0 1 {name=l96 lab=VSS}
T {matches the load of M26} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M27 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l97 lab=QK}
C {lab_pin.sym} 20 1050 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 20 1080 0 1 {name=l100 lab=VDD}
T {keeper} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1080 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l101 lab=QK}
C {lab_pin.sym} 440 1110 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 400 1080 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 440 1080 0 1 {name=l104 lab=VSS}
T {keeper} 480 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1080 0 0 {name=M39 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1110 0 1 {name=l105 lab=Q}
C {lab_pin.sym} 860 1050 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 820 1080 0 0 {name=l107 lab=QK}
C {lab_pin.sym} 860 1080 0 1 {name=l108 lab=VDD}
T {weak keeper} 900 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1080 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l109 lab=Q}
C {lab_pin.sym} 1280 1110 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1240 1080 0 0 {name=l111 lab=QK}
C {lab_pin.sym} 1280 1080 0 1 {name=l112 lab=VSS}
T {weak keeper} 1320 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=M29 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l113 lab=AP}
C {lab_pin.sym} 1700 1050 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1660 1080 0 0 {name=l115 lab=XP}
C {lab_pin.sym} 1700 1080 0 1 {name=l116 lab=VDD}
T {tie detect, threshold above the tie level} 1740 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1080 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 1 {name=l117 lab=AP}
C {lab_pin.sym} 2120 1110 0 1 {name=l118 lab=AP1}
C {lab_pin.sym} 2080 1080 0 0 {name=l119 lab=XP}
C {lab_pin.sym} 2120 1080 0 1 {name=l120 lab=VSS}
T {tie detect, threshold above the tie level} 2160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=AP1}
C {lab_pin.sym} 20 1330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=XP}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
T {stacked, so the threshold follows the latch NMOS} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M31 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l125 lab=AN}
C {lab_pin.sym} 440 1270 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=l127 lab=XN}
C {lab_pin.sym} 440 1300 0 1 {name=l128 lab=VDD}
T {tie detect, threshold above the tie level} 480 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l129 lab=AN}
C {lab_pin.sym} 860 1330 0 1 {name=l130 lab=AN1}
C {lab_pin.sym} 820 1300 0 0 {name=l131 lab=XN}
C {lab_pin.sym} 860 1300 0 1 {name=l132 lab=VSS}
T {tie detect, threshold above the tie level} 900 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l133 lab=AN1}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1240 1300 0 0 {name=l135 lab=XN}
C {lab_pin.sym} 1280 1300 0 1 {name=l136 lab=VSS}
T {stacked, so the threshold follows the latch NMOS} 1320 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=M54 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l137 lab=APB}
C {lab_pin.sym} 1700 1270 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 lab=AP}
C {lab_pin.sym} 1700 1300 0 1 {name=l140 lab=VDD}
T {gain after the detector} 1740 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l141 lab=APB}
C {lab_pin.sym} 2120 1330 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2080 1300 0 0 {name=l143 lab=AP}
C {lab_pin.sym} 2120 1300 0 1 {name=l144 lab=VSS}
T {gain after the detector} 2160 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=M56 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l145 lab=ANB}
C {lab_pin.sym} 20 1490 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} -20 1520 0 0 {name=l147 lab=AN}
C {lab_pin.sym} 20 1520 0 1 {name=l148 lab=VDD}
T {gain after the detector} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1520 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1490 0 1 {name=l149 lab=ANB}
C {lab_pin.sym} 440 1550 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 400 1520 0 0 {name=l151 lab=AN}
C {lab_pin.sym} 440 1520 0 1 {name=l152 lab=VSS}
T {gain after the detector} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1520 0 0 {name=M58 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1550 0 1 {name=l153 lab=AP2}
C {lab_pin.sym} 860 1490 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 820 1520 0 0 {name=l155 lab=APB}
C {lab_pin.sym} 860 1520 0 1 {name=l156 lab=VDD}
T {gain after the detector} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1520 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 1 {name=l157 lab=AP2}
C {lab_pin.sym} 1280 1550 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1240 1520 0 0 {name=l159 lab=APB}
C {lab_pin.sym} 1280 1520 0 1 {name=l160 lab=VSS}
T {gain after the detector} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1520 0 0 {name=M60 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 1 {name=l161 lab=AN2}
C {lab_pin.sym} 1700 1490 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 1660 1520 0 0 {name=l163 lab=ANB}
C {lab_pin.sym} 1700 1520 0 1 {name=l164 lab=VDD}
T {gain after the detector} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1520 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1490 0 1 {name=l165 lab=AN2}
C {lab_pin.sym} 2120 1550 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2080 1520 0 0 {name=l167 lab=ANB}
C {lab_pin.sym} 2120 1520 0 1 {name=l168 lab=VSS}
T {gain after the detector} 2160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=M33 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l169 lab=GO}
C {lab_pin.sym} 20 1710 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} -20 1740 0 0 {name=l171 lab=CLKC}
C {lab_pin.sym} 20 1740 0 1 {name=l172 lab=VDD}
T {release in reset} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1740 0 0 {name=M34 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l173 lab=GO}
C {lab_pin.sym} 440 1710 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 400 1740 0 0 {name=l175 lab=FORCEB}
C {lab_pin.sym} 440 1740 0 1 {name=l176 lab=VDD}
T {release on FORCE} 480 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1740 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1710 0 1 {name=l177 lab=GO}
C {lab_pin.sym} 860 1770 0 1 {name=l178 lab=R1}
C {lab_pin.sym} 820 1740 0 0 {name=l179 lab=AP2}
C {lab_pin.sym} 860 1740 0 1 {name=l180 lab=VSS}
T {freeze} 900 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1740 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 1 {name=l181 lab=R1}
C {lab_pin.sym} 1280 1770 0 1 {name=l182 lab=R2}
C {lab_pin.sym} 1240 1740 0 0 {name=l183 lab=AN2}
C {lab_pin.sym} 1280 1740 0 1 {name=l184 lab=VSS}
T {freeze} 1320 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1740 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1710 0 1 {name=l185 lab=GO}
C {lab_pin.sym} 1700 1770 0 1 {name=l186 lab=R3}
C {lab_pin.sym} 1660 1740 0 0 {name=l187 lab=AN2}
C {lab_pin.sym} 1700 1740 0 1 {name=l188 lab=VSS}
T {mirror of M35 and M36, so AP and AN see the same load} 1740 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1740 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 1 {name=l189 lab=R3}
C {lab_pin.sym} 2120 1770 0 1 {name=l190 lab=R2}
C {lab_pin.sym} 2080 1740 0 0 {name=l191 lab=AP2}
C {lab_pin.sym} 2120 1740 0 1 {name=l192 lab=VSS}
T {mirror of M35 and M36, so AP and AN see the same load} 2160 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l193 lab=R2}
C {lab_pin.sym} 20 1990 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} -20 1960 0 0 {name=l195 lab=FORCEB}
C {lab_pin.sym} 20 1960 0 1 {name=l196 lab=VSS}
T {freeze} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1960 0 0 {name=M37 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1990 0 1 {name=l197 lab=GO}
C {lab_pin.sym} 440 1930 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 400 1960 0 0 {name=l199 lab=FRZ}
C {lab_pin.sym} 440 1960 0 1 {name=l200 lab=VDD}
T {weak keeper} 480 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1960 0 0 {name=M38 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l201 lab=GO}
C {lab_pin.sym} 860 1990 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 820 1960 0 0 {name=l203 lab=FRZ}
C {lab_pin.sym} 860 1960 0 1 {name=l204 lab=VSS}
T {weak keeper} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1960 0 0 {name=M41 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 1 {name=l205 lab=FRZ}
C {lab_pin.sym} 1280 1930 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1240 1960 0 0 {name=l207 lab=GO}
C {lab_pin.sym} 1280 1960 0 1 {name=l208 lab=VDD}
T {keeper} 1320 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1960 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 1 {name=l209 lab=FRZ}
C {lab_pin.sym} 1700 1990 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1660 1960 0 0 {name=l211 lab=GO}
C {lab_pin.sym} 1700 1960 0 1 {name=l212 lab=VSS}
T {keeper} 1740 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1960 0 0 {name=M43 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1990 0 1 {name=l213 lab=FORCEB}
C {lab_pin.sym} 2120 1930 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2080 1960 0 0 {name=l215 lab=FORCE}
C {lab_pin.sym} 2120 1960 0 1 {name=l216 lab=VDD}
T {inverter} 2160 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2180 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l217 lab=FORCEB}
C {lab_pin.sym} 20 2210 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} -20 2180 0 0 {name=l219 lab=FORCE}
C {lab_pin.sym} 20 2180 0 1 {name=l220 lab=VSS}
T {inverter} 60 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2180 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l221 lab=XP}
C {lab_pin.sym} 440 2150 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 400 2180 0 0 {name=l223 lab=GO}
C {lab_pin.sym} 440 2180 0 1 {name=l224 lab=VDD}
T {holds a tie in reset} 480 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2180 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l225 lab=XN}
C {lab_pin.sym} 860 2150 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 820 2180 0 0 {name=l227 lab=GO}
C {lab_pin.sym} 860 2180 0 1 {name=l228 lab=VDD}
T {holds a tie in reset} 900 2100 0 0 0.2 0.2 {}
C {parax_cap.sym} 1260 2180 0 0 {name=C1 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 1260 2170 0 0 {name=l229 lab=DP}
C {parax_cap.sym} 1680 2180 0 0 {name=C2 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 1680 2170 0 0 {name=l230 lab=DN}
C {parax_cap.sym} 2100 2180 0 0 {name=C3 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l231 lab=XP}
C {parax_cap.sym} 0 2400 0 0 {name=C4 gnd=VSS value=0.5f m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l232 lab=XN}
C {parax_cap.sym} 420 2400 0 0 {name=C5 gnd=VSS value=1f m=1}
C {lab_pin.sym} 420 2390 0 0 {name=l233 lab=OUTP}
C {parax_cap.sym} 840 2400 0 0 {name=C6 gnd=VSS value=1f m=1}
C {lab_pin.sym} 840 2390 0 0 {name=l234 lab=OUTN}
C {parax_cap.sym} 1260 2400 0 0 {name=C7 gnd=VSS value=1f m=1}
C {lab_pin.sym} 1260 2390 0 0 {name=l235 lab=Q}
T {PMOS at 0.18 um wherever power-down leaves one off across the supply, because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C. The latch, reset and NOR PMOS see no drain voltage in power-down and stay at 0.15 um for speed at ss} 0 -200 0 0 0.3 0.3 {}
