v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} -600 -280 0 0 {name=p2 lab=DN}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VREFN}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VCM}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VSS}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=BP}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=BN}
T {decode requests} -600 -400 0 0 0.2 0.2 {}
C {gates/nand2.sym} -400 -300 0 0 {name=x1 WN=0.84 WP=0.84}
C {lab_pin.sym} -440 -310 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} -440 -290 0 0 {name=l12 lab=UP}
C {lab_pin.sym} -360 -300 0 1 {name=l13 lab=UPQ}
C {lab_pin.sym} -400 -340 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -400 -260 0 0 {name=l15 lab=VSS}
C {gates/inverter.sym} -250 -300 0 0 {name=x2 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -290 -300 0 0 {name=l16 lab=UPQ}
C {lab_pin.sym} -210 -300 0 1 {name=l17 lab=UPH}
C {lab_pin.sym} -250 -340 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -250 -260 0 0 {name=l19 lab=VSS}
C {gates/nand2.sym} -400 -150 0 0 {name=x3 WN=0.84 WP=0.84}
C {lab_pin.sym} -440 -160 0 0 {name=l20 lab=HOLD}
C {lab_pin.sym} -440 -140 0 0 {name=l21 lab=DN}
C {lab_pin.sym} -360 -150 0 1 {name=l22 lab=DNQ}
C {lab_pin.sym} -400 -190 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -400 -110 0 0 {name=l24 lab=VSS}
C {gates/inverter.sym} -250 -150 0 0 {name=x4 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -290 -150 0 0 {name=l25 lab=DNQ}
C {lab_pin.sym} -210 -150 0 1 {name=l26 lab=DNH}
C {lab_pin.sym} -250 -190 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -250 -110 0 0 {name=l28 lab=VSS}
T {VCM stays on only while neither request is held} -400 -40 0 0 0.2 0.2 {}
T {gate of the VCM switches boosted to VCM + VDD} -400 80 0 0 0.2 0.2 {}
C {parts/vcmboost.sym} -250 130 0 0 {name=x11 WB=WB}
C {lab_pin.sym} -310 90 0 0 {name=l93 lab=CM}
C {lab_pin.sym} -310 110 0 0 {name=l94 lab=VCM}
C {lab_pin.sym} -310 130 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} -310 150 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} -190 90 0 1 {name=l97 lab=CMG}
C {gates/nand3.sym} -400 0 0 0 {name=x5 WN=3.78 WP=3.36}
C {lab_pin.sym} -440 -20 0 0 {name=l29 lab=HOLD}
C {lab_pin.sym} -440 0 0 0 {name=l30 lab=UPQ}
C {lab_pin.sym} -440 20 0 0 {name=l31 lab=DNQ}
C {lab_pin.sym} -360 0 0 1 {name=l32 lab=CMB}
C {lab_pin.sym} -400 -40 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -400 40 0 0 {name=l34 lab=VSS}
C {gates/inverter.sym} -250 0 0 0 {name=x6 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -290 0 0 0 {name=l35 lab=CMB}
C {lab_pin.sym} -210 0 0 1 {name=l36 lab=CM}
C {lab_pin.sym} -250 -40 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -250 40 0 0 {name=l38 lab=VSS}
T {reference switches wait for the VCM switch to open} -100 -400 0 0 0.2 0.2 {}
C {gates/nand2.sym} -100 -300 0 0 {name=x7 WN=3.36 WP=3.36}
C {lab_pin.sym} -140 -310 0 0 {name=l39 lab=UPH}
C {lab_pin.sym} -140 -290 0 0 {name=l40 lab=CMB}
C {lab_pin.sym} -60 -300 0 1 {name=l41 lab=PGP}
C {lab_pin.sym} -100 -340 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -100 -260 0 0 {name=l43 lab=VSS}
C {gates/inverter.sym} 50 -300 0 0 {name=x8 WN=1.68 WP=3.36 L=0.15}
C {lab_pin.sym} 10 -300 0 0 {name=l44 lab=PGP}
C {lab_pin.sym} 90 -300 0 1 {name=l45 lab=NGN}
C {lab_pin.sym} 50 -340 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 50 -260 0 0 {name=l47 lab=VSS}
C {gates/nand2.sym} -100 -150 0 0 {name=x9 WN=3.36 WP=3.36}
C {lab_pin.sym} -140 -160 0 0 {name=l48 lab=DNH}
C {lab_pin.sym} -140 -140 0 0 {name=l49 lab=CMB}
C {lab_pin.sym} -60 -150 0 1 {name=l50 lab=PGN}
C {lab_pin.sym} -100 -190 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -100 -110 0 0 {name=l52 lab=VSS}
C {gates/inverter.sym} 50 -150 0 0 {name=x10 WN=1.68 WP=3.36 L=0.15}
C {lab_pin.sym} 10 -150 0 0 {name=l53 lab=PGN}
C {lab_pin.sym} 90 -150 0 1 {name=l54 lab=NGP}
C {lab_pin.sym} 50 -190 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 50 -110 0 0 {name=l56 lab=VSS}
T {side P bottom-plate switches} 300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M1 W=WP L=0.35 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l57 lab=BP}
C {lab_pin.sym} 320 -330 0 1 {name=l58 lab=VREFP}
C {lab_pin.sym} 280 -300 0 0 {name=l59 lab=PGP}
C {lab_pin.sym} 320 -300 0 1 {name=l60 lab=VDD}
T {low-threshold PMOS, only 1.2 V of gate drive at VREFP} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l61 lab=BP}
C {lab_pin.sym} 320 -120 0 1 {name=l62 lab=VREFN}
C {lab_pin.sym} 280 -150 0 0 {name=l63 lab=NGP}
C {lab_pin.sym} 320 -150 0 1 {name=l64 lab=VSS}
T {VDD - 0.4 V of gate drive} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3 W=WCN L=0.15 nf=1 mult=1 ad="'WCN*0.29'" pd="'2*(WCN+0.29)'" as="'WCN*0.29'" ps="'2*(WCN+0.29)'" nrd="'0.29/WCN'" nrs="'0.29/WCN'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l65 lab=BP}
C {lab_pin.sym} 320 30 0 1 {name=l66 lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l67 lab=CMG}
C {lab_pin.sym} 320 0 0 1 {name=l68 lab=VSS}
T {boosted gate: about 1 kohm um at VCM on every corner, against 32 kohm um from VDD at ss} 360 -10 0 0 0.2 0.2 {}
T {side N bottom-plate switches, mirrored} 800 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M5 W=WP L=0.35 nf=1 mult=1 ad="'WP*0.29'" pd="'2*(WP+0.29)'" as="'WP*0.29'" ps="'2*(WP+0.29)'" nrd="'0.29/WP'" nrs="'0.29/WP'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l73 lab=BN}
C {lab_pin.sym} 820 -330 0 1 {name=l74 lab=VREFP}
C {lab_pin.sym} 780 -300 0 0 {name=l75 lab=PGN}
C {lab_pin.sym} 820 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M6 W=WN L=0.15 nf=1 mult=1 ad="'WN*0.29'" pd="'2*(WN+0.29)'" as="'WN*0.29'" ps="'2*(WN+0.29)'" nrd="'0.29/WN'" nrs="'0.29/WN'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l77 lab=BN}
C {lab_pin.sym} 820 -120 0 1 {name=l78 lab=VREFN}
C {lab_pin.sym} 780 -150 0 0 {name=l79 lab=NGN}
C {lab_pin.sym} 820 -150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M7 W=WCN L=0.15 nf=1 mult=1 ad="'WCN*0.29'" pd="'2*(WCN+0.29)'" as="'WCN*0.29'" ps="'2*(WCN+0.29)'" nrd="'0.29/WCN'" nrs="'0.29/WCN'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l81 lab=BN}
C {lab_pin.sym} 820 30 0 1 {name=l82 lab=VCM}
C {lab_pin.sym} 780 0 0 0 {name=l83 lab=CMG}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=VSS}
T {decoder wiring, about 1 um of metal 1 a gate} -400 200 0 0 0.2 0.2 {}
C {parax_cap.sym} -400 250 0 0 {name=C1 gnd=VSS value=3f m=1}
C {lab_pin.sym} -400 240 0 0 {name=l89 lab=PGP}
C {parax_cap.sym} -300 250 0 0 {name=C2 gnd=VSS value=3f m=1}
C {lab_pin.sym} -300 240 0 0 {name=l90 lab=PGN}
C {parax_cap.sym} -200 250 0 0 {name=C3 gnd=VSS value=4f m=1}
C {lab_pin.sym} -200 240 0 0 {name=l91 lab=CMB}
C {parax_cap.sym} -100 250 0 0 {name=C4 gnd=VSS value=2f m=1}
C {lab_pin.sym} -100 240 0 0 {name=l92 lab=CM}
C {parax_cap.sym} 0 250 0 0 {name=C5 gnd=VSS value=3f m=1}
C {lab_pin.sym} 0 240 0 0 {name=l98 lab=CMG}
