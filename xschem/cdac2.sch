v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=VOUTP}
C {iopin.sym} -1200 -580 0 0 {name=p2 lab=VOUTN}
C {iopin.sym} -1200 -560 0 0 {name=p3 lab=TOPP}
C {iopin.sym} -1200 -540 0 0 {name=p4 lab=TOPN}
C {ipin.sym} -1200 -520 0 0 {name=p5 lab=UP4}
C {ipin.sym} -1200 -500 0 0 {name=p6 lab=UP3}
C {ipin.sym} -1200 -480 0 0 {name=p7 lab=UP2}
C {ipin.sym} -1200 -460 0 0 {name=p8 lab=UP1}
C {ipin.sym} -1200 -440 0 0 {name=p9 lab=UP0}
C {ipin.sym} -1200 -420 0 0 {name=p10 lab=DN4}
C {ipin.sym} -1200 -400 0 0 {name=p11 lab=DN3}
C {ipin.sym} -1200 -380 0 0 {name=p12 lab=DN2}
C {ipin.sym} -1200 -360 0 0 {name=p13 lab=DN1}
C {ipin.sym} -1200 -340 0 0 {name=p14 lab=DN0}
C {ipin.sym} -1200 -320 0 0 {name=p15 lab=TRK}
C {ipin.sym} -1200 -300 0 0 {name=p16 lab=HOLD}
C {ipin.sym} -1200 -280 0 0 {name=p17 lab=TOP}
C {iopin.sym} -1200 -260 0 0 {name=p18 lab=VREFP}
C {iopin.sym} -1200 -240 0 0 {name=p19 lab=VREFN}
C {iopin.sym} -1200 -220 0 0 {name=p20 lab=VCM}
C {iopin.sym} -1200 -200 0 0 {name=p21 lab=VDD}
C {iopin.sym} -1200 -180 0 0 {name=p22 lab=VSS}
T {unit arrays, one instance per unit for mismatch} -900 -700 0 0 0.2 0.2 {}
T {a 2 um square unit is about 8 fF: stage 2 needs only 6-bit matching, and the amplifier sees under 0.5 pF} -900 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -550 0 0 {name=C16P[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -580 0 0 {name=l23 lab=TOPP}
C {lab_pin.sym} -900 -520 0 0 {name=l24 lab=B16P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -400 0 0 {name=C16N[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -430 0 0 {name=l25 lab=TOPN}
C {lab_pin.sym} -900 -370 0 0 {name=l26 lab=B16N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -550 0 0 {name=C8P[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -580 0 0 {name=l27 lab=TOPP}
C {lab_pin.sym} -750 -520 0 0 {name=l28 lab=B8P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 -400 0 0 {name=C8N[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -750 -430 0 0 {name=l29 lab=TOPN}
C {lab_pin.sym} -750 -370 0 0 {name=l30 lab=B8N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -550 0 0 {name=C4P[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -580 0 0 {name=l31 lab=TOPP}
C {lab_pin.sym} -600 -520 0 0 {name=l32 lab=B4P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -400 0 0 {name=C4N[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -430 0 0 {name=l33 lab=TOPN}
C {lab_pin.sym} -600 -370 0 0 {name=l34 lab=B4N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -550 0 0 {name=C2P[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 -580 0 0 {name=l35 lab=TOPP}
C {lab_pin.sym} -450 -520 0 0 {name=l36 lab=B2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -400 0 0 {name=C2N[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -450 -430 0 0 {name=l37 lab=TOPN}
C {lab_pin.sym} -450 -370 0 0 {name=l38 lab=B2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -550 0 0 {name=C1P model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -580 0 0 {name=l39 lab=TOPP}
C {lab_pin.sym} -300 -520 0 0 {name=l40 lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=C1N model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l41 lab=TOPN}
C {lab_pin.sym} -300 -370 0 0 {name=l42 lab=B1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -550 0 0 {name=C0P model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -580 0 0 {name=l43 lab=TOPP}
C {lab_pin.sym} -150 -520 0 0 {name=l44 lab=B0P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -400 0 0 {name=C0N model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -430 0 0 {name=l45 lab=TOPN}
C {lab_pin.sym} -150 -370 0 0 {name=l46 lab=B0N}
T {bottom-plate switches, scaled for one RC with a quarter of cdac1's units} -900 -300 0 0 0.2 0.2 {}
C {parts/dacslice.sym} -800 -100 0 0 {name=x16 WN=1 WP=4 WCN=1 WB=5}
C {lab_pin.sym} -860 -160 0 0 {name=l47 lab=UP4}
C {lab_pin.sym} -860 -140 0 0 {name=l48 lab=DN4}
C {lab_pin.sym} -860 -120 0 0 {name=l49 lab=HOLD}
C {lab_pin.sym} -860 -100 0 0 {name=l50 lab=VREFP}
C {lab_pin.sym} -860 -80 0 0 {name=l51 lab=VREFN}
C {lab_pin.sym} -860 -60 0 0 {name=l52 lab=VCM}
C {lab_pin.sym} -860 -40 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -860 -20 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -740 -160 0 1 {name=l55 lab=B16P}
C {lab_pin.sym} -740 -140 0 1 {name=l56 lab=B16N}
C {parts/dacslice.sym} -550 -100 0 0 {name=x8 WN=0.5 WP=2 WCN=0.5 WB=5}
C {lab_pin.sym} -610 -160 0 0 {name=l57 lab=UP3}
C {lab_pin.sym} -610 -140 0 0 {name=l58 lab=DN3}
C {lab_pin.sym} -610 -120 0 0 {name=l59 lab=HOLD}
C {lab_pin.sym} -610 -100 0 0 {name=l60 lab=VREFP}
C {lab_pin.sym} -610 -80 0 0 {name=l61 lab=VREFN}
C {lab_pin.sym} -610 -60 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} -610 -40 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -610 -20 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -490 -160 0 1 {name=l65 lab=B8P}
C {lab_pin.sym} -490 -140 0 1 {name=l66 lab=B8N}
C {parts/dacslice.sym} -300 -100 0 0 {name=x4 WN=0.42 WP=1 WCN=0.42 WB=5}
C {lab_pin.sym} -360 -160 0 0 {name=l67 lab=UP2}
C {lab_pin.sym} -360 -140 0 0 {name=l68 lab=DN2}
C {lab_pin.sym} -360 -120 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} -360 -100 0 0 {name=l70 lab=VREFP}
C {lab_pin.sym} -360 -80 0 0 {name=l71 lab=VREFN}
C {lab_pin.sym} -360 -60 0 0 {name=l72 lab=VCM}
C {lab_pin.sym} -360 -40 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -360 -20 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -240 -160 0 1 {name=l75 lab=B4P}
C {lab_pin.sym} -240 -140 0 1 {name=l76 lab=B4N}
C {parts/dacslice.sym} -800 150 0 0 {name=x2 WN=0.42 WP=0.5 WCN=0.42 WB=5}
C {lab_pin.sym} -860 90 0 0 {name=l77 lab=UP1}
C {lab_pin.sym} -860 110 0 0 {name=l78 lab=DN1}
C {lab_pin.sym} -860 130 0 0 {name=l79 lab=HOLD}
C {lab_pin.sym} -860 150 0 0 {name=l80 lab=VREFP}
C {lab_pin.sym} -860 170 0 0 {name=l81 lab=VREFN}
C {lab_pin.sym} -860 190 0 0 {name=l82 lab=VCM}
C {lab_pin.sym} -860 210 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} -860 230 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} -740 90 0 1 {name=l85 lab=B2P}
C {lab_pin.sym} -740 110 0 1 {name=l86 lab=B2N}
C {parts/dacslice.sym} -550 150 0 0 {name=x1 WN=0.42 WP=0.42 WCN=0.42 WB=5}
C {lab_pin.sym} -610 90 0 0 {name=l87 lab=UP0}
C {lab_pin.sym} -610 110 0 0 {name=l88 lab=DN0}
C {lab_pin.sym} -610 130 0 0 {name=l89 lab=HOLD}
C {lab_pin.sym} -610 150 0 0 {name=l90 lab=VREFP}
C {lab_pin.sym} -610 170 0 0 {name=l91 lab=VREFN}
C {lab_pin.sym} -610 190 0 0 {name=l92 lab=VCM}
C {lab_pin.sym} -610 210 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -610 230 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} -490 90 0 1 {name=l95 lab=B1P}
C {lab_pin.sym} -490 110 0 1 {name=l96 lab=B1N}
T {dummy unit} -300 80 0 0 0.2 0.2 {}
C {parts/dacslice.sym} -300 150 0 0 {name=x0 WN=0.42 WP=0.42 WCN=0.42 WB=5}
C {lab_pin.sym} -360 90 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -360 110 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -360 130 0 0 {name=l99 lab=HOLD}
C {lab_pin.sym} -360 150 0 0 {name=l100 lab=VREFP}
C {lab_pin.sym} -360 170 0 0 {name=l101 lab=VREFN}
C {lab_pin.sym} -360 190 0 0 {name=l102 lab=VCM}
C {lab_pin.sym} -360 210 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -360 230 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} -240 90 0 1 {name=l105 lab=B0P}
C {lab_pin.sym} -240 110 0 1 {name=l106 lab=B0N}
T {top-plate switches, opened first at the stage-2 sampling edge} 0 -300 0 0 0.2 0.2 {}
C {gates/inverter.sym} 0 -150 0 0 {name=x20 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -40 -150 0 0 {name=l107 lab=TOP}
C {lab_pin.sym} 40 -150 0 1 {name=l108 lab=TOPB}
C {lab_pin.sym} 0 -190 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 0 -110 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l111 lab=TOPP}
C {lab_pin.sym} 220 -120 0 1 {name=l112 lab=VCM}
C {lab_pin.sym} 180 -150 0 0 {name=l113 lab=TOP}
C {lab_pin.sym} 220 -150 0 1 {name=l114 lab=VSS}
T {low threshold, mid-supply at ss} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=1.5 L=0.35 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l115 lab=TOPP}
C {lab_pin.sym} 220 -30 0 1 {name=l116 lab=VCM}
C {lab_pin.sym} 180 0 0 0 {name=l117 lab=TOPB}
C {lab_pin.sym} 220 0 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l119 lab=TOPN}
C {lab_pin.sym} 520 -120 0 1 {name=l120 lab=VCM}
C {lab_pin.sym} 480 -150 0 0 {name=l121 lab=TOP}
C {lab_pin.sym} 520 -150 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 W=1.5 L=0.35 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l123 lab=TOPN}
C {lab_pin.sym} 520 -30 0 1 {name=l124 lab=VCM}
C {lab_pin.sym} 480 0 0 0 {name=l125 lab=TOPB}
C {lab_pin.sym} 520 0 0 1 {name=l126 lab=VDD}
T {input switches from the amplifier outputs, one a group so the groups part after sampling} 800 -300 0 0 0.2 0.2 {}
T {each follows the output within 0.1 ns, far faster than the amplifier settles} 800 -270 0 0 0.2 0.2 {}
C {gates/inverter.sym} 800 -150 0 0 {name=x21 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} 760 -150 0 0 {name=l127 lab=TRK}
C {lab_pin.sym} 840 -150 0 1 {name=l128 lab=TRKB}
C {lab_pin.sym} 800 -190 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 800 -110 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MN16P W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l131 lab=B16P}
C {lab_pin.sym} 1020 -120 0 1 {name=l132 lab=VOUTP}
C {lab_pin.sym} 980 -150 0 0 {name=l133 lab=TRK}
C {lab_pin.sym} 1020 -150 0 1 {name=l134 lab=VSS}
T {transmission gate, output swings 0.4 to 1.2 V} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP16P W=1.5 L=0.35 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l135 lab=B16P}
C {lab_pin.sym} 1020 -30 0 1 {name=l136 lab=VOUTP}
C {lab_pin.sym} 980 0 0 0 {name=l137 lab=TRKB}
C {lab_pin.sym} 1020 0 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MN16N W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l139 lab=B16N}
C {lab_pin.sym} 1020 180 0 1 {name=l140 lab=VOUTN}
C {lab_pin.sym} 980 150 0 0 {name=l141 lab=TRK}
C {lab_pin.sym} 1020 150 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MP16N W=1.5 L=0.35 nf=1 mult=1 ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l143 lab=B16N}
C {lab_pin.sym} 1020 270 0 1 {name=l144 lab=VOUTN}
C {lab_pin.sym} 980 300 0 0 {name=l145 lab=TRKB}
C {lab_pin.sym} 1020 300 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -150 0 0 {name=MN8P W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -180 0 1 {name=l147 lab=B8P}
C {lab_pin.sym} 1270 -120 0 1 {name=l148 lab=VOUTP}
C {lab_pin.sym} 1230 -150 0 0 {name=l149 lab=TRK}
C {lab_pin.sym} 1270 -150 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MP8P W=0.75 L=0.35 nf=1 mult=1 ad="'0.75*0.29'" pd="'2*(0.75+0.29)'" as="'0.75*0.29'" ps="'2*(0.75+0.29)'" nrd="'0.29/0.75'" nrs="'0.29/0.75'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l151 lab=B8P}
C {lab_pin.sym} 1270 -30 0 1 {name=l152 lab=VOUTP}
C {lab_pin.sym} 1230 0 0 0 {name=l153 lab=TRKB}
C {lab_pin.sym} 1270 0 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 150 0 0 {name=MN8N W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l155 lab=B8N}
C {lab_pin.sym} 1270 180 0 1 {name=l156 lab=VOUTN}
C {lab_pin.sym} 1230 150 0 0 {name=l157 lab=TRK}
C {lab_pin.sym} 1270 150 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 300 0 0 {name=MP8N W=0.75 L=0.35 nf=1 mult=1 ad="'0.75*0.29'" pd="'2*(0.75+0.29)'" as="'0.75*0.29'" ps="'2*(0.75+0.29)'" nrd="'0.29/0.75'" nrs="'0.29/0.75'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 330 0 1 {name=l159 lab=B8N}
C {lab_pin.sym} 1270 270 0 1 {name=l160 lab=VOUTN}
C {lab_pin.sym} 1230 300 0 0 {name=l161 lab=TRKB}
C {lab_pin.sym} 1270 300 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -150 0 0 {name=MN4P W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l163 lab=B4P}
C {lab_pin.sym} 1520 -120 0 1 {name=l164 lab=VOUTP}
C {lab_pin.sym} 1480 -150 0 0 {name=l165 lab=TRK}
C {lab_pin.sym} 1520 -150 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP4P W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l167 lab=B4P}
C {lab_pin.sym} 1520 -30 0 1 {name=l168 lab=VOUTP}
C {lab_pin.sym} 1480 0 0 0 {name=l169 lab=TRKB}
C {lab_pin.sym} 1520 0 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 150 0 0 {name=MN4N W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l171 lab=B4N}
C {lab_pin.sym} 1520 180 0 1 {name=l172 lab=VOUTN}
C {lab_pin.sym} 1480 150 0 0 {name=l173 lab=TRK}
C {lab_pin.sym} 1520 150 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP4N W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l175 lab=B4N}
C {lab_pin.sym} 1520 270 0 1 {name=l176 lab=VOUTN}
C {lab_pin.sym} 1480 300 0 0 {name=l177 lab=TRKB}
C {lab_pin.sym} 1520 300 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -150 0 0 {name=MN2P W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -180 0 1 {name=l179 lab=B2P}
C {lab_pin.sym} 1770 -120 0 1 {name=l180 lab=VOUTP}
C {lab_pin.sym} 1730 -150 0 0 {name=l181 lab=TRK}
C {lab_pin.sym} 1770 -150 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 0 0 0 {name=MP2P W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l183 lab=B2P}
C {lab_pin.sym} 1770 -30 0 1 {name=l184 lab=VOUTP}
C {lab_pin.sym} 1730 0 0 0 {name=l185 lab=TRKB}
C {lab_pin.sym} 1770 0 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 150 0 0 {name=MN2N W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 120 0 1 {name=l187 lab=B2N}
C {lab_pin.sym} 1770 180 0 1 {name=l188 lab=VOUTN}
C {lab_pin.sym} 1730 150 0 0 {name=l189 lab=TRK}
C {lab_pin.sym} 1770 150 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 300 0 0 {name=MP2N W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 330 0 1 {name=l191 lab=B2N}
C {lab_pin.sym} 1770 270 0 1 {name=l192 lab=VOUTN}
C {lab_pin.sym} 1730 300 0 0 {name=l193 lab=TRKB}
C {lab_pin.sym} 1770 300 0 1 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -150 0 0 {name=MN1P W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l195 lab=B1P}
C {lab_pin.sym} 2020 -120 0 1 {name=l196 lab=VOUTP}
C {lab_pin.sym} 1980 -150 0 0 {name=l197 lab=TRK}
C {lab_pin.sym} 2020 -150 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP1P W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l199 lab=B1P}
C {lab_pin.sym} 2020 -30 0 1 {name=l200 lab=VOUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l201 lab=TRKB}
C {lab_pin.sym} 2020 0 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 150 0 0 {name=MN1N W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l203 lab=B1N}
C {lab_pin.sym} 2020 180 0 1 {name=l204 lab=VOUTN}
C {lab_pin.sym} 1980 150 0 0 {name=l205 lab=TRK}
C {lab_pin.sym} 2020 150 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MP1N W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l207 lab=B1N}
C {lab_pin.sym} 2020 270 0 1 {name=l208 lab=VOUTN}
C {lab_pin.sym} 1980 300 0 0 {name=l209 lab=TRKB}
C {lab_pin.sym} 2020 300 0 1 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -150 0 0 {name=MN0P W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -180 0 1 {name=l211 lab=B0P}
C {lab_pin.sym} 2270 -120 0 1 {name=l212 lab=VOUTP}
C {lab_pin.sym} 2230 -150 0 0 {name=l213 lab=TRK}
C {lab_pin.sym} 2270 -150 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 0 0 0 {name=MP0P W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 30 0 1 {name=l215 lab=B0P}
C {lab_pin.sym} 2270 -30 0 1 {name=l216 lab=VOUTP}
C {lab_pin.sym} 2230 0 0 0 {name=l217 lab=TRKB}
C {lab_pin.sym} 2270 0 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 150 0 0 {name=MN0N W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 120 0 1 {name=l219 lab=B0N}
C {lab_pin.sym} 2270 180 0 1 {name=l220 lab=VOUTN}
C {lab_pin.sym} 2230 150 0 0 {name=l221 lab=TRK}
C {lab_pin.sym} 2270 150 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 300 0 0 {name=MP0N W=0.42 L=0.35 nf=1 mult=1 ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 330 0 1 {name=l223 lab=B0N}
C {lab_pin.sym} 2270 270 0 1 {name=l224 lab=VOUTN}
C {lab_pin.sym} 2230 300 0 0 {name=l225 lab=TRKB}
C {lab_pin.sym} 2270 300 0 1 {name=l226 lab=VDD}
T {wire loads} 0 400 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 450 0 0 {name=C1 gnd=VSS value=20f m=1}
C {lab_pin.sym} 0 440 0 0 {name=l227 lab=TOPP}
C {parax_cap.sym} 100 450 0 0 {name=C2 gnd=VSS value=20f m=1}
C {lab_pin.sym} 100 440 0 0 {name=l228 lab=TOPN}
C {parax_cap.sym} 200 450 0 0 {name=C3 gnd=VSS value=15f m=1}
C {lab_pin.sym} 200 440 0 0 {name=l229 lab=VOUTP}
C {parax_cap.sym} 300 450 0 0 {name=C4 gnd=VSS value=15f m=1}
C {lab_pin.sym} 300 440 0 0 {name=l230 lab=VOUTN}
C {parax_cap.sym} 400 450 0 0 {name=CP16 gnd=VSS value=8f m=1}
C {lab_pin.sym} 400 440 0 0 {name=l231 lab=B16P}
C {parax_cap.sym} 460 450 0 0 {name=CP8 gnd=VSS value=4f m=1}
C {lab_pin.sym} 460 440 0 0 {name=l232 lab=B8P}
C {parax_cap.sym} 520 450 0 0 {name=CP4 gnd=VSS value=2f m=1}
C {lab_pin.sym} 520 440 0 0 {name=l233 lab=B4P}
C {parax_cap.sym} 580 450 0 0 {name=CP2 gnd=VSS value=2f m=1}
C {lab_pin.sym} 580 440 0 0 {name=l234 lab=B2P}
C {parax_cap.sym} 640 450 0 0 {name=CP1 gnd=VSS value=2f m=1}
C {lab_pin.sym} 640 440 0 0 {name=l235 lab=B1P}
C {parax_cap.sym} 700 450 0 0 {name=CP0 gnd=VSS value=2f m=1}
C {lab_pin.sym} 700 440 0 0 {name=l236 lab=B0P}
C {parax_cap.sym} 760 450 0 0 {name=CN16 gnd=VSS value=8f m=1}
C {lab_pin.sym} 760 440 0 0 {name=l237 lab=B16N}
C {parax_cap.sym} 820 450 0 0 {name=CN8 gnd=VSS value=4f m=1}
C {lab_pin.sym} 820 440 0 0 {name=l238 lab=B8N}
C {parax_cap.sym} 880 450 0 0 {name=CN4 gnd=VSS value=2f m=1}
C {lab_pin.sym} 880 440 0 0 {name=l239 lab=B4N}
C {parax_cap.sym} 940 450 0 0 {name=CN2 gnd=VSS value=2f m=1}
C {lab_pin.sym} 940 440 0 0 {name=l240 lab=B2N}
C {parax_cap.sym} 1000 450 0 0 {name=CN1 gnd=VSS value=2f m=1}
C {lab_pin.sym} 1000 440 0 0 {name=l241 lab=B1N}
C {parax_cap.sym} 1060 450 0 0 {name=CN0 gnd=VSS value=2f m=1}
C {lab_pin.sym} 1060 440 0 0 {name=l242 lab=B0N}
T {unit edge fringe: top plate to bottom plate, 0.63 fF a 2 um unit, scaled by perimeter from the 1.23 fF that Magic extracts on each drawn 3.9 um Cf unit} 0 520 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 570 0 0 {name=CE16P gnd=TOPP value=10.08f m=1}
C {lab_pin.sym} 0 560 0 0 {name=le0 lab=B16P}
C {parax_cap.sym} 60 570 0 0 {name=CE8P gnd=TOPP value=5.04f m=1}
C {lab_pin.sym} 60 560 0 0 {name=le1 lab=B8P}
C {parax_cap.sym} 120 570 0 0 {name=CE4P gnd=TOPP value=2.52f m=1}
C {lab_pin.sym} 120 560 0 0 {name=le2 lab=B4P}
C {parax_cap.sym} 180 570 0 0 {name=CE2P gnd=TOPP value=1.26f m=1}
C {lab_pin.sym} 180 560 0 0 {name=le3 lab=B2P}
C {parax_cap.sym} 240 570 0 0 {name=CE1P gnd=TOPP value=0.63f m=1}
C {lab_pin.sym} 240 560 0 0 {name=le4 lab=B1P}
C {parax_cap.sym} 300 570 0 0 {name=CE0P gnd=TOPP value=0.63f m=1}
C {lab_pin.sym} 300 560 0 0 {name=le5 lab=B0P}
C {parax_cap.sym} 360 570 0 0 {name=CE16N gnd=TOPN value=10.08f m=1}
C {lab_pin.sym} 360 560 0 0 {name=le6 lab=B16N}
C {parax_cap.sym} 420 570 0 0 {name=CE8N gnd=TOPN value=5.04f m=1}
C {lab_pin.sym} 420 560 0 0 {name=le7 lab=B8N}
C {parax_cap.sym} 480 570 0 0 {name=CE4N gnd=TOPN value=2.52f m=1}
C {lab_pin.sym} 480 560 0 0 {name=le8 lab=B4N}
C {parax_cap.sym} 540 570 0 0 {name=CE2N gnd=TOPN value=1.26f m=1}
C {lab_pin.sym} 540 560 0 0 {name=le9 lab=B2N}
C {parax_cap.sym} 600 570 0 0 {name=CE1N gnd=TOPN value=0.63f m=1}
C {lab_pin.sym} 600 560 0 0 {name=le10 lab=B1N}
C {parax_cap.sym} 660 570 0 0 {name=CE0N gnd=TOPN value=0.63f m=1}
C {lab_pin.sym} 660 560 0 0 {name=le11 lab=B0N}
