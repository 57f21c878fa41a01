v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=B16P}
C {iopin.sym} -1200 -580 0 0 {name=p2 lab=B8P}
C {iopin.sym} -1200 -560 0 0 {name=p3 lab=B4P}
C {iopin.sym} -1200 -540 0 0 {name=p4 lab=B2P}
C {iopin.sym} -1200 -520 0 0 {name=p5 lab=B1P}
C {iopin.sym} -1200 -500 0 0 {name=p6 lab=B0P}
C {iopin.sym} -1200 -480 0 0 {name=p7 lab=B16N}
C {iopin.sym} -1200 -460 0 0 {name=p8 lab=B8N}
C {iopin.sym} -1200 -440 0 0 {name=p9 lab=B4N}
C {iopin.sym} -1200 -420 0 0 {name=p10 lab=B2N}
C {iopin.sym} -1200 -400 0 0 {name=p11 lab=B1N}
C {iopin.sym} -1200 -380 0 0 {name=p12 lab=B0N}
C {iopin.sym} -1200 -360 0 0 {name=p13 lab=TOPP}
C {iopin.sym} -1200 -340 0 0 {name=p14 lab=TOPN}
C {ipin.sym} -1200 -320 0 0 {name=p15 lab=UP4}
C {ipin.sym} -1200 -300 0 0 {name=p16 lab=UP3}
C {ipin.sym} -1200 -280 0 0 {name=p17 lab=UP2}
C {ipin.sym} -1200 -260 0 0 {name=p18 lab=UP1}
C {ipin.sym} -1200 -240 0 0 {name=p19 lab=UP0}
C {ipin.sym} -1200 -220 0 0 {name=p20 lab=DN4}
C {ipin.sym} -1200 -200 0 0 {name=p21 lab=DN3}
C {ipin.sym} -1200 -180 0 0 {name=p22 lab=DN2}
C {ipin.sym} -1200 -160 0 0 {name=p23 lab=DN1}
C {ipin.sym} -1200 -140 0 0 {name=p24 lab=DN0}
C {ipin.sym} -1200 -120 0 0 {name=p25 lab=HOLD}
C {ipin.sym} -1200 -100 0 0 {name=p26 lab=TOP}
C {iopin.sym} -1200 -80 0 0 {name=p27 lab=VREFP}
C {iopin.sym} -1200 -60 0 0 {name=p28 lab=VREFN}
C {iopin.sym} -1200 -40 0 0 {name=p29 lab=VCM}
C {iopin.sym} -1200 -20 0 0 {name=p30 lab=VDD}
C {iopin.sym} -1200 0 0 0 {name=p31 lab=VSS}
T {unit arrays, one instance per unit for mismatch} -900 -700 0 0 0.2 0.2 {}
T {a 3.9 um square unit is about 30 fF, so Ctot is 0.97 pF a side (kT/C 92 uV differential)} -900 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -550 0 0 {name=C16P[15:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -580 0 0 {name=l32 lab=TOPP}
C {lab_pin.sym} -900 -520 0 0 {name=l33 lab=B16P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -400 0 0 {name=C16N[15:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -430 0 0 {name=l34 lab=TOPN}
C {lab_pin.sym} -900 -370 0 0 {name=l35 lab=B16N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -550 0 0 {name=C8P[7:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -580 0 0 {name=l36 lab=TOPP}
C {lab_pin.sym} -750 -520 0 0 {name=l37 lab=B8P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -400 0 0 {name=C8N[7:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -430 0 0 {name=l38 lab=TOPN}
C {lab_pin.sym} -750 -370 0 0 {name=l39 lab=B8N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -550 0 0 {name=C4P[3:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -580 0 0 {name=l40 lab=TOPP}
C {lab_pin.sym} -600 -520 0 0 {name=l41 lab=B4P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -400 0 0 {name=C4N[3:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -430 0 0 {name=l42 lab=TOPN}
C {lab_pin.sym} -600 -370 0 0 {name=l43 lab=B4N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -550 0 0 {name=C2P[1:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 -580 0 0 {name=l44 lab=TOPP}
C {lab_pin.sym} -450 -520 0 0 {name=l45 lab=B2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -400 0 0 {name=C2N[1:0] model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 -430 0 0 {name=l46 lab=TOPN}
C {lab_pin.sym} -450 -370 0 0 {name=l47 lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -550 0 0 {name=C1P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -580 0 0 {name=l48 lab=TOPP}
C {lab_pin.sym} -300 -520 0 0 {name=l49 lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=C1N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l50 lab=TOPN}
C {lab_pin.sym} -300 -370 0 0 {name=l51 lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -550 0 0 {name=C0P model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -580 0 0 {name=l52 lab=TOPP}
C {lab_pin.sym} -150 -520 0 0 {name=l53 lab=B0P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -400 0 0 {name=C0N model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -430 0 0 {name=l54 lab=TOPN}
C {lab_pin.sym} -150 -370 0 0 {name=l55 lab=B0N}
T {bottom-plate switches, scaled with the group for one RC} -900 -300 0 0 0.2 0.2 {}
T {16 units: 0.3 mV of a 0.4 V step in 2 ns at ss. The VREFP PMOS has only 1.2 V of gate drive, so it is four times the NMOS, and the VCM switches have boosted gates, because a gate at VDD leaves them near threshold at VCM at ss} -900 -270 0 0 0.2 0.2 {}
C {parts/dacslice.sym} -800 -100 0 0 {name=x16 WN=4 WP=16 WCN=6 WB=9}
C {lab_pin.sym} -860 -160 0 0 {name=l56 lab=UP4}
C {lab_pin.sym} -860 -140 0 0 {name=l57 lab=DN4}
C {lab_pin.sym} -860 -120 0 0 {name=l58 lab=HOLD}
C {lab_pin.sym} -860 -100 0 0 {name=l59 lab=VREFP}
C {lab_pin.sym} -860 -80 0 0 {name=l60 lab=VREFN}
C {lab_pin.sym} -860 -60 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} -860 -40 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -860 -20 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -740 -160 0 1 {name=l64 lab=B16P}
C {lab_pin.sym} -740 -140 0 1 {name=l65 lab=B16N}
C {parts/dacslice.sym} -550 -100 0 0 {name=x8 WN=2 WP=8 WCN=3 WB=7}
C {lab_pin.sym} -610 -160 0 0 {name=l66 lab=UP3}
C {lab_pin.sym} -610 -140 0 0 {name=l67 lab=DN3}
C {lab_pin.sym} -610 -120 0 0 {name=l68 lab=HOLD}
C {lab_pin.sym} -610 -100 0 0 {name=l69 lab=VREFP}
C {lab_pin.sym} -610 -80 0 0 {name=l70 lab=VREFN}
C {lab_pin.sym} -610 -60 0 0 {name=l71 lab=VCM}
C {lab_pin.sym} -610 -40 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -610 -20 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -490 -160 0 1 {name=l74 lab=B8P}
C {lab_pin.sym} -490 -140 0 1 {name=l75 lab=B8N}
C {parts/dacslice.sym} -300 -100 0 0 {name=x4 WN=1 WP=4 WCN=1.5 WB=6}
C {lab_pin.sym} -360 -160 0 0 {name=l76 lab=UP2}
C {lab_pin.sym} -360 -140 0 0 {name=l77 lab=DN2}
C {lab_pin.sym} -360 -120 0 0 {name=l78 lab=HOLD}
C {lab_pin.sym} -360 -100 0 0 {name=l79 lab=VREFP}
C {lab_pin.sym} -360 -80 0 0 {name=l80 lab=VREFN}
C {lab_pin.sym} -360 -60 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} -360 -40 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -360 -20 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -240 -160 0 1 {name=l84 lab=B4P}
C {lab_pin.sym} -240 -140 0 1 {name=l85 lab=B4N}
C {parts/dacslice.sym} -800 150 0 0 {name=x2 WN=0.5 WP=2 WCN=0.75 WB=6}
C {lab_pin.sym} -860 90 0 0 {name=l86 lab=UP1}
C {lab_pin.sym} -860 110 0 0 {name=l87 lab=DN1}
C {lab_pin.sym} -860 130 0 0 {name=l88 lab=HOLD}
C {lab_pin.sym} -860 150 0 0 {name=l89 lab=VREFP}
C {lab_pin.sym} -860 170 0 0 {name=l90 lab=VREFN}
C {lab_pin.sym} -860 190 0 0 {name=l91 lab=VCM}
C {lab_pin.sym} -860 210 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} -860 230 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} -740 90 0 1 {name=l94 lab=B2P}
C {lab_pin.sym} -740 110 0 1 {name=l95 lab=B2N}
C {parts/dacslice.sym} -550 150 0 0 {name=x1 WN=0.42 WP=1 WCN=0.42 WB=6}
C {lab_pin.sym} -610 90 0 0 {name=l96 lab=UP0}
C {lab_pin.sym} -610 110 0 0 {name=l97 lab=DN0}
C {lab_pin.sym} -610 130 0 0 {name=l98 lab=HOLD}
C {lab_pin.sym} -610 150 0 0 {name=l99 lab=VREFP}
C {lab_pin.sym} -610 170 0 0 {name=l100 lab=VREFN}
C {lab_pin.sym} -610 190 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} -610 210 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} -610 230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} -490 90 0 1 {name=l104 lab=B1P}
C {lab_pin.sym} -490 110 0 1 {name=l105 lab=B1N}
T {dummy unit, VCM whenever HOLD is high} -300 80 0 0 0.2 0.2 {}
C {parts/dacslice.sym} -300 150 0 0 {name=x0 WN=0.42 WP=0.42 WCN=0.42 WB=6}
C {lab_pin.sym} -360 90 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -360 110 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -360 130 0 0 {name=l108 lab=HOLD}
C {lab_pin.sym} -360 150 0 0 {name=l109 lab=VREFP}
C {lab_pin.sym} -360 170 0 0 {name=l110 lab=VREFN}
C {lab_pin.sym} -360 190 0 0 {name=l111 lab=VCM}
C {lab_pin.sym} -360 210 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} -360 230 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} -240 90 0 1 {name=l114 lab=B0P}
C {lab_pin.sym} -240 110 0 1 {name=l115 lab=B0N}
T {top-plate switches, opened first at the sampling edge} 0 -300 0 0 0.2 0.2 {}
T {they carry the whole input current while tracking, 0.5 ns with 1 pF} 0 -270 0 0 0.2 0.2 {}
C {parts/vcmboost.sym} 0 -150 0 0 {name=x20 WB=8}
C {lab_pin.sym} -60 -190 0 0 {name=l116 lab=TOP}
C {lab_pin.sym} -60 -170 0 0 {name=l117 lab=VCM}
C {lab_pin.sym} -60 -150 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} -60 -130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 60 -190 0 1 {name=l124 lab=TOPG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l120 lab=TOPP}
C {lab_pin.sym} 220 -120 0 1 {name=l121 lab=VCM}
C {lab_pin.sym} 180 -150 0 0 {name=l122 lab=TOPG}
C {lab_pin.sym} 220 -150 0 1 {name=l123 lab=VSS}
T {boosted gate, 250 ohm at VCM} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l128 lab=TOPN}
C {lab_pin.sym} 520 -120 0 1 {name=l129 lab=VCM}
C {lab_pin.sym} 480 -150 0 0 {name=l130 lab=TOPG}
C {lab_pin.sym} 520 -150 0 1 {name=l131 lab=VSS}
T {wire loads: top plates cross the array to the comparator and the amplifier} 0 200 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 250 0 0 {name=C1 gnd=VSS value=40f m=1}
C {lab_pin.sym} 0 240 0 0 {name=l136 lab=TOPP}
C {parax_cap.sym} 100 250 0 0 {name=C2 gnd=VSS value=40f m=1}
C {lab_pin.sym} 100 240 0 0 {name=l137 lab=TOPN}
T {bottom plates: plate to substrate about 1 fF a unit, plus routing} 0 300 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 350 0 0 {name=CP16 gnd=VSS value=24f m=1}
C {lab_pin.sym} 0 340 0 0 {name=l138 lab=B16P}
C {parax_cap.sym} 60 350 0 0 {name=CP8 gnd=VSS value=12f m=1}
C {lab_pin.sym} 60 340 0 0 {name=l139 lab=B8P}
C {parax_cap.sym} 120 350 0 0 {name=CP4 gnd=VSS value=6f m=1}
C {lab_pin.sym} 120 340 0 0 {name=l140 lab=B4P}
C {parax_cap.sym} 180 350 0 0 {name=CP2 gnd=VSS value=4f m=1}
C {lab_pin.sym} 180 340 0 0 {name=l141 lab=B2P}
C {parax_cap.sym} 240 350 0 0 {name=CP1 gnd=VSS value=3f m=1}
C {lab_pin.sym} 240 340 0 0 {name=l142 lab=B1P}
C {parax_cap.sym} 300 350 0 0 {name=CP0 gnd=VSS value=3f m=1}
C {lab_pin.sym} 300 340 0 0 {name=l143 lab=B0P}
C {parax_cap.sym} 360 350 0 0 {name=CN16 gnd=VSS value=24f m=1}
C {lab_pin.sym} 360 340 0 0 {name=l144 lab=B16N}
C {parax_cap.sym} 420 350 0 0 {name=CN8 gnd=VSS value=12f m=1}
C {lab_pin.sym} 420 340 0 0 {name=l145 lab=B8N}
C {parax_cap.sym} 480 350 0 0 {name=CN4 gnd=VSS value=6f m=1}
C {lab_pin.sym} 480 340 0 0 {name=l146 lab=B4N}
C {parax_cap.sym} 540 350 0 0 {name=CN2 gnd=VSS value=4f m=1}
C {lab_pin.sym} 540 340 0 0 {name=l147 lab=B2N}
C {parax_cap.sym} 600 350 0 0 {name=CN1 gnd=VSS value=3f m=1}
C {lab_pin.sym} 600 340 0 0 {name=l148 lab=B1N}
C {parax_cap.sym} 660 350 0 0 {name=CN0 gnd=VSS value=3f m=1}
C {lab_pin.sym} 660 340 0 0 {name=l149 lab=B0N}
T {unit edge fringe: top plate to bottom plate, 1.23 fF a unit as Magic extracts it on the drawn Cf units; it keeps Ctot1/Cf at 16 beside the extracted amplifier} 0 420 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 470 0 0 {name=CE16P gnd=TOPP value=19.68f m=1}
C {lab_pin.sym} 0 460 0 0 {name=le0 lab=B16P}
C {parax_cap.sym} 60 470 0 0 {name=CE8P gnd=TOPP value=9.84f m=1}
C {lab_pin.sym} 60 460 0 0 {name=le1 lab=B8P}
C {parax_cap.sym} 120 470 0 0 {name=CE4P gnd=TOPP value=4.92f m=1}
C {lab_pin.sym} 120 460 0 0 {name=le2 lab=B4P}
C {parax_cap.sym} 180 470 0 0 {name=CE2P gnd=TOPP value=2.46f m=1}
C {lab_pin.sym} 180 460 0 0 {name=le3 lab=B2P}
C {parax_cap.sym} 240 470 0 0 {name=CE1P gnd=TOPP value=1.23f m=1}
C {lab_pin.sym} 240 460 0 0 {name=le4 lab=B1P}
C {parax_cap.sym} 300 470 0 0 {name=CE0P gnd=TOPP value=1.23f m=1}
C {lab_pin.sym} 300 460 0 0 {name=le5 lab=B0P}
C {parax_cap.sym} 360 470 0 0 {name=CE16N gnd=TOPN value=19.68f m=1}
C {lab_pin.sym} 360 460 0 0 {name=le6 lab=B16N}
C {parax_cap.sym} 420 470 0 0 {name=CE8N gnd=TOPN value=9.84f m=1}
C {lab_pin.sym} 420 460 0 0 {name=le7 lab=B8N}
C {parax_cap.sym} 480 470 0 0 {name=CE4N gnd=TOPN value=4.92f m=1}
C {lab_pin.sym} 480 460 0 0 {name=le8 lab=B4N}
C {parax_cap.sym} 540 470 0 0 {name=CE2N gnd=TOPN value=2.46f m=1}
C {lab_pin.sym} 540 460 0 0 {name=le9 lab=B2N}
C {parax_cap.sym} 600 470 0 0 {name=CE1N gnd=TOPN value=1.23f m=1}
C {lab_pin.sym} 600 460 0 0 {name=le10 lab=B1N}
C {parax_cap.sym} 660 470 0 0 {name=CE0N gnd=TOPN value=1.23f m=1}
C {lab_pin.sym} 660 460 0 0 {name=le11 lab=B0N}
