v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=B}
C {opin.sym} -300 -60 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=M1 W=WP L=0.18 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=X}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -220 0 0 {name=l8 lab=A}
C {lab_pin.sym} 20 -220 0 1 {name=l9 lab=VDD}
T {series pull-up, twice the inverter's width, 0.18 um against leakage at ff} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=WP L=0.18 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=B}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l16 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l17 lab=VSS}
T {parallel pull-down} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l20 lab=B}
C {lab_pin.sym} 220 60 0 1 {name=l21 lab=VSS}
