v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=VCM}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=VSS}
T {10.8 pF a reference: the largest CDAC step draws about 0.2 pC, a 20 mV dip} -400 -400 0 0 0.2 0.2 {}
T {that the 25 ohm source restores in about 0.3 ns, with the 1 nH lead overdamped} -400 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -250 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} -400 -280 0 0 {name=l5 lab=VREFP}
C {lab_pin.sym} -400 -220 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -250 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} -200 -280 0 0 {name=l7 lab=VREFN}
C {lab_pin.sym} -200 -220 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l9 lab=VCM}
C {lab_pin.sym} 0 -220 0 0 {name=l10 lab=VSS}
T {six 30 um squares each; matching does not matter here} -400 -150 0 0 0.2 0.2 {}
