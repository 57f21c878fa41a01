v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=C}
C {opin.sym} -300 -40 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=WP L=0.18 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=VDD}
T {parallel pull-up, 0.18 um against the leakage of 0.15 um PMOS at ff} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 W=WP L=0.18 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 220 -130 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 220 -100 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 W=WP L=0.18 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 420 -130 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=C}
C {lab_pin.sym} 420 -100 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M4 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l20 lab=X1}
C {lab_pin.sym} -20 60 0 0 {name=l21 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l22 lab=VSS}
T {three in series, three times the inverter's width} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M5 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 20 210 0 1 {name=l24 lab=X2}
C {lab_pin.sym} -20 180 0 0 {name=l25 lab=B}
C {lab_pin.sym} 20 180 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=X2}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=C}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=VSS}
