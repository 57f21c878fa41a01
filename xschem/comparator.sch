v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 300 80 0 0 {name=p1 lab=INP}
C {ipin.sym} 1100 80 0 1 {name=p2 lab=INN}
C {ipin.sym} 600 240 0 0 {name=p3 lab=CLKC}
C {ipin.sym} 20 1600 0 0 {name=p4 lab=FORCE}
C {opin.sym} 2560 -720 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2560 720 0 0 {name=p6 lab=OUTN}
C {opin.sym} 4100 -200 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 1900 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 1940 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 240 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch} 790 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 80 0 0 {name=M3 W=7 L=0.7 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair area sets the offset} 510 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 80 0 1 {name=M4 W=7 L=0.7 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair area sets the offset} 1110 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch} 510 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 1 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch} 1110 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch} 510 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 1 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch} 1110 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 210 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -240 0 1 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 1410 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -30 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 210 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -30 0 1 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 1410 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 1 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ends a tie towards OUTN} 1910 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy for M15} -190 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M17 W=0.75 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low threshold} 2410 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -440 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low threshold} 2410 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 440 0 0 {name=M19 W=0.75 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low threshold} 2410 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low threshold} 2410 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=M21 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 3310 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -440 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 3310 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 440 0 0 {name=M23 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches the load of M21 and M22} 3310 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches the load of M21 and M22} 3310 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -80 0 0 {name=M25 W=2 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sets Q} 3910 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 80 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears Q} 3910 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -380 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches the load of M26} 2910 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -80 0 0 {name=M27 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper} 4410 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 80 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper} 4410 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -80 0 0 {name=M39 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper} 4810 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 80 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 4810 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=M29 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tie detect, threshold above the
tie level} 810 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1360 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tie detect, threshold above the
tie level} 810 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1520 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked, so the threshold follows
the latch NMOS} 810 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=M31 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tie detect, threshold above the
tie level} 810 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1960 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tie detect, threshold above the
tie level} 810 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2120 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked, so the threshold follows
the latch NMOS} 810 2095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1220 0 0 {name=M54 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gain after the detector} 1410 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1380 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gain after the detector} 1410 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1820 0 0 {name=M56 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gain after the detector} 1410 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1980 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gain after the detector} 1410 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1220 0 0 {name=M58 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gain after the detector} 2010 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1380 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gain after the detector} 2010 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1820 0 0 {name=M60 W=0.84 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gain after the detector} 2010 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1980 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gain after the detector} 2010 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1360 0 0 {name=M33 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release in reset} 2810 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1360 0 0 {name=M34 W=1 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release on FORCE} 3170 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1520 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {freeze} 2810 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1680 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {freeze} 2810 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1520 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M35 and M36, so AP and
AN see the same load} 3170 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1680 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M35 and M36, so AP and
AN see the same load} 3170 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1840 0 0 {name=M45 W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {freeze, and foot of the keeper,
off on FORCE} 2990 1815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1340 0 0 {name=M37 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper} 4090 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1500 0 0 {name=M38 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper} 4090 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1660 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper off in reset, so M33 and
M34 release GO unopposed} 4090 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1340 0 0 {name=M41 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper} 3690 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1500 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper} 3690 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=M43 W=0.42 L=0.18 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 210 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1680 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 210 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -240 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds a tie in reset} -190 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 1 {name=M14 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds a tie in reset} 1910 -265 0 0 0.2 0.2 {}
C {parax_cap.sym} 2640 2240 0 0 {name=C1 gnd=VSS value=0.5f m=1}
C {parax_cap.sym} 2840 2240 0 0 {name=C2 gnd=VSS value=0.5f m=1}
C {parax_cap.sym} 3040 2240 0 0 {name=C3 gnd=VSS value=0.5f m=1}
C {parax_cap.sym} 3240 2240 0 0 {name=C4 gnd=VSS value=0.5f m=1}
C {parax_cap.sym} 3440 2240 0 0 {name=C5 gnd=VSS value=1f m=1}
C {parax_cap.sym} 3640 2240 0 0 {name=C6 gnd=VSS value=1f m=1}
C {parax_cap.sym} 3840 2240 0 0 {name=C7 gnd=VSS value=1f m=1}
C {lab_pin.sym} 3300 520 0 1 {name=l1 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 620 1300 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2000 1300 0 1 {name=l3 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 620 1900 0 0 {name=l4 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2000 1900 0 1 {name=l5 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 4080 1420 0 1 {name=l6 sig_type=std_logic lab=GO}
C {lab_pin.sym} 200 1600 0 1 {name=l7 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 420 -270 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -240 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -270 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -240 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -80 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 80 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 270 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -240 0 0 {name=l18 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 120 -270 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -240 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -30 0 0 {name=l21 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 120 -60 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -240 0 0 {name=l24 sig_type=std_logic lab=GO}
C {lab_pin.sym} -280 -270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -240 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -80 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -80 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -240 0 1 {name=l30 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1280 -270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -240 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1280 -60 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -240 0 1 {name=l36 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1780 -270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -240 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -80 0 1 {name=l39 sig_type=std_logic lab=FORCE}
C {lab_pin.sym} 1780 -50 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -80 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -630 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -600 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -410 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -440 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 410 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 440 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 630 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 600 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -410 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -350 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -380 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -600 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -410 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -440 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 410 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 440 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -110 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -80 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 110 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 -110 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -80 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 110 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 80 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -110 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -80 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 110 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 80 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1200 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1360 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1550 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1520 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1190 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1220 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1410 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1380 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1190 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1220 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1410 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1380 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1770 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1800 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1960 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2150 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2120 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1790 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1820 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 2010 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1790 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 1820 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 2010 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1980 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1360 0 0 {name=l99 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 2720 1330 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1360 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3040 1360 0 0 {name=l102 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 3080 1330 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 1360 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1520 0 0 {name=l105 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 2720 1520 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1680 0 0 {name=l107 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 2720 1680 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 1520 0 0 {name=l109 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 3080 1520 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 1680 0 0 {name=l111 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 3080 1680 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 1840 0 0 {name=l113 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 2900 1870 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 1840 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 1310 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1340 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1530 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 1500 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 1310 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4000 1340 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4000 1500 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 1660 0 0 {name=l123 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 4000 1690 0 1 {name=l124 sig_type=std_logic lab=R2}
C {lab_pin.sym} 4000 1660 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1490 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1520 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1710 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1680 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 2230 0 1 {name=l130 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2840 2230 0 1 {name=l131 sig_type=std_logic lab=DN}
C {lab_pin.sym} 3040 2230 0 1 {name=l132 sig_type=std_logic lab=XP}
C {lab_pin.sym} 3240 2230 0 1 {name=l133 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3440 2230 0 1 {name=l134 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3640 2230 0 1 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3840 2230 0 1 {name=l136 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -210 0 1 {name=l137 sig_type=std_logic lab=XP}
C {lab_pin.sym} 980 -210 0 1 {name=l138 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -50 0 1 {name=l139 sig_type=std_logic lab=DP}
C {lab_pin.sym} 980 -50 0 1 {name=l140 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 110 0 1 {name=l141 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3220 -570 0 1 {name=l142 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 4320 -50 0 1 {name=l143 sig_type=std_logic lab=QK}
C {lab_pin.sym} 720 1230 0 1 {name=l144 sig_type=std_logic lab=AP}
C {lab_pin.sym} 720 1390 0 1 {name=l145 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1320 1250 0 1 {name=l146 sig_type=std_logic lab=APB}
C {lab_pin.sym} 720 1830 0 1 {name=l147 sig_type=std_logic lab=AN}
C {lab_pin.sym} 720 1990 0 1 {name=l148 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 1320 1850 0 1 {name=l149 sig_type=std_logic lab=ANB}
C {lab_pin.sym} 2720 1390 0 1 {name=l150 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2720 1550 0 1 {name=l151 sig_type=std_logic lab=R1}
C {lab_pin.sym} 3080 1550 0 1 {name=l152 sig_type=std_logic lab=R3}
C {lab_pin.sym} 2720 1710 0 1 {name=l153 sig_type=std_logic lab=R2}
C {lab_pin.sym} 3600 1370 0 1 {name=l154 sig_type=std_logic lab=FRZ}
C {lab_pin.sym} 4000 1530 0 1 {name=l155 sig_type=std_logic lab=KG}
N 300 80 380 80 {}
N 1020 80 1100 80 {}
N 600 240 660 240 {}
N 420 -210 420 -180 {}
N 420 -180 420 -160 {}
N 420 -160 420 -110 {}
N 980 -210 980 -180 {}
N 980 -180 980 -140 {}
N 980 -140 980 -110 {}
N 420 -50 420 0 {}
N 420 0 420 50 {}
N 980 -50 980 0 {}
N 980 0 980 50 {}
N 420 110 420 160 {}
N 420 160 700 160 {}
N 700 160 980 160 {}
N 980 110 980 160 {}
N 700 160 700 210 {}
N 380 -240 380 -140 {}
N 380 -140 380 -80 {}
N 1020 -240 1020 -160 {}
N 1020 -160 1020 -80 {}
N 420 -160 1020 -160 {}
N 380 -140 980 -140 {}
N -280 -210 -280 -180 {}
N -280 -180 120 -180 {}
N 120 -180 300 -180 {}
N 300 -180 420 -180 {}
N 120 -210 120 -180 {}
N -280 -180 -280 -110 {}
N 120 0 420 0 {}
N 980 -180 1280 -180 {}
N 1280 -180 1780 -180 {}
N 1780 -180 2000 -180 {}
N 1280 -210 1280 -180 {}
N 1780 -210 1780 -180 {}
N 1780 -180 1780 -110 {}
N 980 0 1280 0 {}
N 300 -520 300 -180 {}
N 300 -520 2220 -520 {}
N 2000 -180 2000 520 {}
N 2000 520 2220 520 {}
N 2280 -600 2280 -520 {}
N 2280 -520 2280 -440 {}
N 2220 -520 2280 -520 {}
N 2320 -570 2320 -520 {}
N 2320 -520 2320 -470 {}
N 2320 -520 2400 -520 {}
N 2280 440 2280 520 {}
N 2280 520 2280 600 {}
N 2220 520 2280 520 {}
N 2320 470 2320 520 {}
N 2320 520 2320 570 {}
N 2320 520 2400 520 {}
N 2400 -520 2560 -520 {}
N 2560 -520 2700 -520 {}
N 2700 -520 3120 -520 {}
N 2400 520 2560 520 {}
N 2560 520 2800 520 {}
N 2800 520 3120 520 {}
N 2560 -720 2560 -520 {}
N 2560 520 2560 720 {}
N 2700 -520 2700 -380 {}
N 2700 -380 2780 -380 {}
N 3180 -600 3180 -520 {}
N 3180 -520 3180 -440 {}
N 3120 -520 3180 -520 {}
N 3220 -570 3220 -520 {}
N 3220 -520 3220 -470 {}
N 3220 -520 3300 -520 {}
N 3180 440 3180 520 {}
N 3180 520 3180 600 {}
N 3120 520 3180 520 {}
N 3220 470 3220 520 {}
N 3220 520 3220 570 {}
N 3220 520 3300 520 {}
N 3300 -520 3600 -520 {}
N 3600 -520 3600 -80 {}
N 3600 -80 3780 -80 {}
N 2800 280 2800 520 {}
N 2800 280 3600 280 {}
N 3600 80 3600 280 {}
N 3600 80 3780 80 {}
N 3820 -50 3820 0 {}
N 3820 0 3820 50 {}
N 3820 0 4000 0 {}
N 4000 0 4100 0 {}
N 4100 0 4220 0 {}
N 4280 -80 4280 0 {}
N 4280 0 4280 80 {}
N 4220 0 4280 0 {}
N 4320 -50 4320 0 {}
N 4320 0 4320 50 {}
N 4320 0 4400 0 {}
N 4400 0 4620 0 {}
N 4680 -80 4680 0 {}
N 4680 0 4680 80 {}
N 4620 0 4680 0 {}
N 4720 -50 4720 0 {}
N 4720 0 4720 50 {}
N 4720 0 4800 0 {}
N 4800 0 4800 300 {}
N 4000 300 4800 300 {}
N 4000 0 4000 300 {}
N 4100 -200 4100 0 {}
N 680 1200 680 1300 {}
N 680 1300 680 1360 {}
N 680 1360 680 1520 {}
N 620 1300 680 1300 {}
N 720 1230 720 1300 {}
N 720 1300 720 1330 {}
N 720 1300 1220 1300 {}
N 720 1390 720 1490 {}
N 1280 1220 1280 1300 {}
N 1280 1300 1280 1380 {}
N 1220 1300 1280 1300 {}
N 1320 1250 1320 1300 {}
N 1320 1300 1320 1350 {}
N 1320 1300 1400 1300 {}
N 1400 1300 1820 1300 {}
N 1880 1220 1880 1300 {}
N 1880 1300 1880 1380 {}
N 1820 1300 1880 1300 {}
N 1920 1250 1920 1300 {}
N 1920 1300 1920 1350 {}
N 1920 1300 2000 1300 {}
N 680 1800 680 1900 {}
N 680 1900 680 1960 {}
N 680 1960 680 2120 {}
N 620 1900 680 1900 {}
N 720 1830 720 1900 {}
N 720 1900 720 1930 {}
N 720 1900 1220 1900 {}
N 720 1990 720 2090 {}
N 1280 1820 1280 1900 {}
N 1280 1900 1280 1980 {}
N 1220 1900 1280 1900 {}
N 1320 1850 1320 1900 {}
N 1320 1900 1320 1950 {}
N 1320 1900 1400 1900 {}
N 1400 1900 1820 1900 {}
N 1880 1820 1880 1900 {}
N 1880 1900 1880 1980 {}
N 1820 1900 1880 1900 {}
N 1920 1850 1920 1900 {}
N 1920 1900 1920 1950 {}
N 1920 1900 2000 1900 {}
N 2720 1390 2720 1420 {}
N 2720 1420 3080 1420 {}
N 3080 1390 3080 1420 {}
N 2720 1420 2720 1490 {}
N 3080 1420 3080 1490 {}
N 2720 1550 2720 1650 {}
N 3080 1550 3080 1650 {}
N 2720 1710 2720 1740 {}
N 2720 1740 2900 1740 {}
N 2900 1740 3080 1740 {}
N 3080 1710 3080 1740 {}
N 2900 1740 2900 1810 {}
N 3080 1420 3500 1420 {}
N 3560 1340 3560 1420 {}
N 3560 1420 3560 1500 {}
N 3500 1420 3560 1420 {}
N 3600 1370 3600 1420 {}
N 3600 1420 3600 1470 {}
N 3600 1420 3680 1420 {}
N 3680 1420 3900 1420 {}
N 3960 1340 3960 1420 {}
N 3960 1420 3960 1500 {}
N 3900 1420 3960 1420 {}
N 4000 1370 4000 1420 {}
N 4000 1420 4000 1470 {}
N 4000 1420 4080 1420 {}
N 4000 1530 4000 1630 {}
N 80 1520 80 1600 {}
N 80 1600 80 1680 {}
N 20 1600 80 1600 {}
N 120 1550 120 1600 {}
N 120 1600 120 1650 {}
N 120 1600 200 1600 {}
T {latch} -700 -440 0 0 0.6 0.6 {}
T {outputs} 2200 -840 0 0 0.6 0.6 {}
T {tie detection} -700 900 0 0 0.6 0.6 {}
T {estimated wire loads} 2600 2100 0 0 0.4 0.4 {}
T {PMOS at 0.18 um wherever power-down leaves one off across the supply,
because the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C. The
latch, reset and NOR PMOS see no drain voltage in power-down and stay
at 0.15 um for speed at ss} -700 -760 0 0 0.3 0.3 {}
T {StrongARM comparator with output latch} -700 -1100 0 0 0.8 0.8 {}
T {Written by xschem/draw_schematics.py. Change the drawing there and rerun it.} -700 -1020 0 0 0.35 0.35 {}
