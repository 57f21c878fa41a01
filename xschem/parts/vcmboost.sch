v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -700 0 0 {name=p1 lab=EN}
C {iopin.sym} -1000 -680 0 0 {name=p2 lab=VCM}
C {opin.sym} -1000 -660 0 0 {name=p3 lab=VG}
C {iopin.sym} -1000 -640 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1000 -620 0 0 {name=p5 lab=VSS}
T {enable} -800 -800 0 0 0.2 0.2 {}
C {gates/inverter.sym} -500 -650 0 0 {name=x1 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -540 -650 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -460 -650 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -500 -690 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -500 -610 0 0 {name=l4 lab=VSS}
T {boost capacitor, three to five times the load on VG, set by the instance} -800 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -450 0 0 {name=CB model=cap_mim_m3_1 W=WB L=WB MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -480 0 0 {name=l25 lab=CBP}
C {lab_pin.sym} -800 -420 0 0 {name=l26 lab=CBN}
T {charge CB to VDD while the switch is off} -600 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -450 0 0 {name=M1 W=1 L=0.18 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -420 0 1 {name=l27 lab=CBP}
C {lab_pin.sym} -480 -480 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -520 -450 0 0 {name=l29 lab=VG}
C {lab_pin.sym} -480 -450 0 1 {name=l30 lab=CBP}
T {well on the boosted node, so no junction opens above VDD} -440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -450 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -480 0 1 {name=l31 lab=CBN}
C {lab_pin.sym} -180 -420 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -220 -450 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} -180 -450 0 1 {name=l34 lab=VSS}
T {discharges the bottom plate} -140 -460 0 0 0.2 0.2 {}
T {apply CB across the switch gates while EN is high} -600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=M3 W=2 L=0.18 nf=1 mult=1 ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -170 0 1 {name=l35 lab=VG}
C {lab_pin.sym} -480 -230 0 1 {name=l36 lab=CBP}
C {lab_pin.sym} -520 -200 0 0 {name=l37 lab=X}
C {lab_pin.sym} -480 -200 0 1 {name=l38 lab=CBP}
T {charges 30 fF of gates in about 0.1 ns} -440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l39 lab=CBN}
C {lab_pin.sym} -180 -170 0 1 {name=l40 lab=VCM}
C {lab_pin.sym} -220 -200 0 0 {name=l41 lab=VG}
C {lab_pin.sym} -180 -200 0 1 {name=l42 lab=VSS}
T {bottom plate to VCM} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M5 W=0.42 L=0.18 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l43 lab=X}
C {lab_pin.sym} 120 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 120 -200 0 1 {name=l46 lab=VDD}
T {keeps M3 off while holding} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l47 lab=X}
C {lab_pin.sym} 420 -170 0 1 {name=l48 lab=CBN}
C {lab_pin.sym} 380 -200 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 420 -200 0 1 {name=l50 lab=VSS}
T {starts M3 at the enable edge} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l51 lab=X}
C {lab_pin.sym} 720 -170 0 1 {name=l52 lab=CBN}
C {lab_pin.sym} 680 -200 0 0 {name=l53 lab=VG}
C {lab_pin.sym} 720 -200 0 1 {name=l54 lab=VSS}
T {ties the M3 gate to CBN, so no oxide sees more than VDD} 760 -210 0 0 0.2 0.2 {}
T {M10 ties CBN to VCM once M3 conducts, which stops the undershoot that put VDD - CBN across M5 and M6} 1500 -300 0 0 0.2 0.2 {}
T {minimum size, to load X lightly} 1500 -120 0 0 0.2 0.2 {}
C {gates/inverter.sym} 1550 -200 0 0 {name=x2 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} 1510 -200 0 0 {name=l5 lab=X}
C {lab_pin.sym} 1590 -200 0 1 {name=l6 lab=XB}
C {lab_pin.sym} 1550 -240 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1550 -160 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 ad="'0.6*0.29'" pd="'2*(0.6+0.29)'" as="'0.6*0.29'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l9 lab=CBN}
C {lab_pin.sym} 1820 -170 0 1 {name=l10 lab=VCM}
C {lab_pin.sym} 1780 -200 0 0 {name=l11 lab=XB}
C {lab_pin.sym} 1820 -200 0 1 {name=l12 lab=VSS}
T {0.6 um keeps CBN near ground at ff, where 0.42 um lets it fall to -0.13 V} 1860 -210 0 0 0.2 0.2 {}
T {gate discharge, cascoded because VG reaches VCM + VDD} -600 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 50 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 20 0 1 {name=l55 lab=VG}
C {lab_pin.sym} -480 80 0 1 {name=l56 lab=VGM}
C {lab_pin.sym} -520 50 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -480 50 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 170 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 140 0 1 {name=l59 lab=VGM}
C {lab_pin.sym} -480 200 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -520 170 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} -480 170 0 1 {name=l62 lab=VSS}
T {wire loads} -200 300 0 0 0.2 0.2 {}
C {parax_cap.sym} -200 350 0 0 {name=C1 gnd=VSS value=3f m=1}
C {lab_pin.sym} -200 340 0 0 {name=l87 lab=VG}
C {parax_cap.sym} -100 350 0 0 {name=C2 gnd=VSS value=3f m=1}
C {lab_pin.sym} -100 340 0 0 {name=l88 lab=CBP}
T {every PMOS at 0.18 um or longer, because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C in power-down} 0 -200 0 0 0.3 0.3 {}
