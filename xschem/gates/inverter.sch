v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {opin.sym} -300 -80 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=WP L="'max(L,0.18)'" nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
T {width and length from the instance; PMOS at least 0.18 um, because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=WN L=L nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l11 lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
