v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -700 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1400 -680 0 0 {name=p2 lab=SP}
C {ipin.sym} -1400 -660 0 0 {name=p3 lab=AMPREQ}
C {ipin.sym} -1400 -640 0 0 {name=p4 lab=PD}
C {opin.sym} -1400 -620 0 0 {name=p5 lab=CLKI}
C {opin.sym} -1400 -600 0 0 {name=p6 lab=TOP1}
C {opin.sym} -1400 -580 0 0 {name=p7 lab=AZ}
C {opin.sym} -1400 -560 0 0 {name=p8 lab=BOOT}
C {opin.sym} -1400 -540 0 0 {name=p9 lab=HOLD1}
C {opin.sym} -1400 -520 0 0 {name=p10 lab=TOP2}
C {opin.sym} -1400 -500 0 0 {name=p11 lab=TRK2}
C {opin.sym} -1400 -480 0 0 {name=p12 lab=HOLD2}
C {opin.sym} -1400 -460 0 0 {name=p13 lab=AMP}
C {iopin.sym} -1400 -420 0 0 {name=p14 lab=VDD}
C {iopin.sym} -1400 -400 0 0 {name=p15 lab=VSS}
T {clock input and power-down} -1200 -800 0 0 0.2 0.2 {}
C {gates/inverter.sym} -1200 -700 0 0 {name=x1 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -1240 -700 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} -1160 -700 0 1 {name=l17 lab=CLKN}
C {lab_pin.sym} -1200 -740 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -1200 -660 0 0 {name=l19 lab=VSS}
C {gates/inverter.sym} -1050 -700 0 0 {name=x2 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -1090 -700 0 0 {name=l20 lab=CLKN}
C {lab_pin.sym} -1010 -700 0 1 {name=l21 lab=CLKI}
C {lab_pin.sym} -1050 -740 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -1050 -660 0 0 {name=l23 lab=VSS}
C {gates/inverter.sym} -1200 -550 0 0 {name=x3 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -1240 -550 0 0 {name=l24 lab=PD}
C {lab_pin.sym} -1160 -550 0 1 {name=l25 lab=PDB}
C {lab_pin.sym} -1200 -590 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -1200 -510 0 0 {name=l27 lab=VSS}
T {stage-1 tracking: SP high and CLK low} -900 -800 0 0 0.2 0.2 {}
C {gates/nand3.sym} -900 -700 0 0 {name=x4 WN=1.26 WP=0.84}
C {lab_pin.sym} -940 -720 0 0 {name=l28 lab=SP}
C {lab_pin.sym} -940 -700 0 0 {name=l29 lab=CLKN}
C {lab_pin.sym} -940 -680 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} -860 -700 0 1 {name=l31 lab=TRKRAWB}
C {lab_pin.sym} -900 -740 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -900 -660 0 0 {name=l33 lab=VSS}
C {gates/inverter.sym} -750 -700 0 0 {name=x5 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -790 -700 0 0 {name=l34 lab=TRKRAWB}
C {lab_pin.sym} -710 -700 0 1 {name=l35 lab=TRKRAW}
C {lab_pin.sym} -750 -740 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -750 -660 0 0 {name=l37 lab=VSS}
T {rise about 0.7 ns late, so TRK2 has fallen before the summing node and C_AZ are tied to VCM} -900 -620 0 0 0.2 0.2 {}
C {gates/inverter.sym} -900 -550 0 0 {name=x6 WN=0.42 WP=0.84 L=0.6}
C {lab_pin.sym} -940 -550 0 0 {name=l38 lab=TRKRAW}
C {lab_pin.sym} -860 -550 0 1 {name=l39 lab=RD1}
C {lab_pin.sym} -900 -590 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -900 -510 0 0 {name=l41 lab=VSS}
C {gates/inverter.sym} -750 -550 0 0 {name=x7 WN=0.42 WP=0.84 L=0.6}
C {lab_pin.sym} -790 -550 0 0 {name=l42 lab=RD1}
C {lab_pin.sym} -710 -550 0 1 {name=l43 lab=RD2}
C {lab_pin.sym} -750 -590 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -750 -510 0 0 {name=l45 lab=VSS}
C {gates/inverter.sym} -600 -550 0 0 {name=x8 WN=0.42 WP=0.84 L=0.6}
C {lab_pin.sym} -640 -550 0 0 {name=l46 lab=RD2}
C {lab_pin.sym} -560 -550 0 1 {name=l47 lab=RD3}
C {lab_pin.sym} -600 -590 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -600 -510 0 0 {name=l49 lab=VSS}
C {gates/inverter.sym} -450 -550 0 0 {name=x9 WN=0.42 WP=0.84 L=0.6}
C {lab_pin.sym} -490 -550 0 0 {name=l50 lab=RD3}
C {lab_pin.sym} -410 -550 0 1 {name=l51 lab=RD4}
C {lab_pin.sym} -450 -590 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} -450 -510 0 0 {name=l53 lab=VSS}
C {gates/nand2.sym} -600 -700 0 0 {name=x10 WN=0.84 WP=0.84}
C {lab_pin.sym} -640 -710 0 0 {name=l54 lab=TRKRAW}
C {lab_pin.sym} -640 -690 0 0 {name=l55 lab=RD4}
C {lab_pin.sym} -560 -700 0 1 {name=l56 lab=TRKB}
C {lab_pin.sym} -600 -740 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -600 -660 0 0 {name=l58 lab=VSS}
C {gates/inverter.sym} -450 -700 0 0 {name=x11 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -490 -700 0 0 {name=l59 lab=TRKB}
C {lab_pin.sym} -410 -700 0 1 {name=l60 lab=TRK}
C {lab_pin.sym} -450 -740 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -450 -660 0 0 {name=l62 lab=VSS}
T {top plates and auto-zero open first at the sampling edge} -300 -800 0 0 0.2 0.2 {}
C {gates/inverter.sym} -300 -700 0 0 {name=x12 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -340 -700 0 0 {name=l63 lab=TRK}
C {lab_pin.sym} -260 -700 0 1 {name=l64 lab=TOP1B}
C {lab_pin.sym} -300 -740 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -300 -660 0 0 {name=l66 lab=VSS}
C {gates/inverter.sym} -150 -700 0 0 {name=x13 WN=1.26 WP=2.52 L=0.15}
C {lab_pin.sym} -190 -700 0 0 {name=l67 lab=TOP1B}
C {lab_pin.sym} -110 -700 0 1 {name=l68 lab=TOP1}
C {lab_pin.sym} -150 -740 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -150 -660 0 0 {name=l70 lab=VSS}
C {gates/inverter.sym} -300 -600 0 0 {name=x14 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -340 -600 0 0 {name=l71 lab=TRK}
C {lab_pin.sym} -260 -600 0 1 {name=l72 lab=AZB}
C {lab_pin.sym} -300 -640 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -300 -560 0 0 {name=l74 lab=VSS}
C {gates/inverter.sym} -150 -600 0 0 {name=x15 WN=1.26 WP=2.52 L=0.15}
C {lab_pin.sym} -190 -600 0 0 {name=l75 lab=AZB}
C {lab_pin.sym} -110 -600 0 1 {name=l76 lab=AZ}
C {lab_pin.sym} -150 -640 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -150 -560 0 0 {name=l78 lab=VSS}
T {bootstrap switches open 0.2 to 0.4 ns after the top plates} -900 -480 0 0 0.2 0.2 {}
C {gates/inverter.sym} -900 -400 0 0 {name=x16 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -940 -400 0 0 {name=l79 lab=TRK}
C {lab_pin.sym} -860 -400 0 1 {name=l80 lab=FD1}
C {lab_pin.sym} -900 -440 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -900 -360 0 0 {name=l82 lab=VSS}
C {gates/inverter.sym} -750 -400 0 0 {name=x17 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -790 -400 0 0 {name=l83 lab=FD1}
C {lab_pin.sym} -710 -400 0 1 {name=l84 lab=FD2}
C {lab_pin.sym} -750 -440 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -750 -360 0 0 {name=l86 lab=VSS}
C {gates/nor2.sym} -600 -400 0 0 {name=x18 WN=0.42 WP=1.68}
C {lab_pin.sym} -640 -410 0 0 {name=l87 lab=TRK}
C {lab_pin.sym} -640 -390 0 0 {name=l88 lab=FD2}
C {lab_pin.sym} -560 -400 0 1 {name=l89 lab=TRKDB}
C {lab_pin.sym} -600 -440 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} -600 -360 0 0 {name=l91 lab=VSS}
C {gates/inverter.sym} -450 -400 0 0 {name=x19 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -490 -400 0 0 {name=l92 lab=TRKDB}
C {lab_pin.sym} -410 -400 0 1 {name=l93 lab=TRKD}
C {lab_pin.sym} -450 -440 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -450 -360 0 0 {name=l95 lab=VSS}
T {non-overlap of BOOT and HOLD1} -300 -480 0 0 0.2 0.2 {}
C {gates/nor2.sym} -300 -400 0 0 {name=x20 WN=0.42 WP=1.68}
C {lab_pin.sym} -340 -410 0 0 {name=l96 lab=TRKDB}
C {lab_pin.sym} -340 -390 0 0 {name=l97 lab=HOLDDLY}
C {lab_pin.sym} -260 -400 0 1 {name=l98 lab=BOOTPRE}
C {lab_pin.sym} -300 -440 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} -300 -360 0 0 {name=l100 lab=VSS}
C {gates/nor2.sym} -300 -250 0 0 {name=x21 WN=0.42 WP=1.68}
C {lab_pin.sym} -340 -260 0 0 {name=l101 lab=TRKD}
C {lab_pin.sym} -340 -240 0 0 {name=l102 lab=BOOTDLY}
C {lab_pin.sym} -260 -250 0 1 {name=l103 lab=HOLDPRE}
C {lab_pin.sym} -300 -290 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} -300 -210 0 0 {name=l105 lab=VSS}
C {gates/inverter.sym} -150 -400 0 0 {name=x22 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -190 -400 0 0 {name=l106 lab=BOOTPRE}
C {lab_pin.sym} -110 -400 0 1 {name=l107 lab=BD1}
C {lab_pin.sym} -150 -440 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} -150 -360 0 0 {name=l109 lab=VSS}
C {gates/inverter.sym} 0 -400 0 0 {name=x23 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -40 -400 0 0 {name=l110 lab=BD1}
C {lab_pin.sym} 40 -400 0 1 {name=l111 lab=BOOTDLY}
C {lab_pin.sym} 0 -440 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 0 -360 0 0 {name=l113 lab=VSS}
C {gates/inverter.sym} -150 -250 0 0 {name=x24 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -190 -250 0 0 {name=l114 lab=HOLDPRE}
C {lab_pin.sym} -110 -250 0 1 {name=l115 lab=HD1}
C {lab_pin.sym} -150 -290 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} -150 -210 0 0 {name=l117 lab=VSS}
C {gates/inverter.sym} 0 -250 0 0 {name=x25 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -40 -250 0 0 {name=l118 lab=HD1}
C {lab_pin.sym} 40 -250 0 1 {name=l119 lab=HOLDDLY}
C {lab_pin.sym} 0 -290 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 0 -210 0 0 {name=l121 lab=VSS}
C {gates/inverter.sym} 150 -400 0 0 {name=x26 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} 110 -400 0 0 {name=l122 lab=BOOTPRE}
C {lab_pin.sym} 190 -400 0 1 {name=l123 lab=BOOTB}
C {lab_pin.sym} 150 -440 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 150 -360 0 0 {name=l125 lab=VSS}
C {gates/inverter.sym} 300 -400 0 0 {name=x27 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} 260 -400 0 0 {name=l126 lab=BOOTB}
C {lab_pin.sym} 340 -400 0 1 {name=l127 lab=BOOT}
C {lab_pin.sym} 300 -440 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 300 -360 0 0 {name=l129 lab=VSS}
T {HOLD1 drives the six cdac1 decoders and the stage-1 timer} 150 -330 0 0 0.2 0.2 {}
C {gates/nand2.sym} 150 -250 0 0 {name=x28 WN=0.84 WP=0.84}
C {lab_pin.sym} 110 -260 0 0 {name=l130 lab=HOLDPRE}
C {lab_pin.sym} 110 -240 0 0 {name=l131 lab=PDB}
C {lab_pin.sym} 190 -250 0 1 {name=l132 lab=HOLD1B}
C {lab_pin.sym} 150 -290 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 150 -210 0 0 {name=l134 lab=VSS}
C {gates/inverter.sym} 300 -250 0 0 {name=x29 WN=2 WP=4 L=0.15}
C {lab_pin.sym} 260 -250 0 0 {name=l135 lab=HOLD1B}
C {lab_pin.sym} 340 -250 0 1 {name=l136 lab=HOLD1}
C {lab_pin.sym} 300 -290 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 300 -210 0 0 {name=l138 lab=VSS}
T {amplification: from AMPREQ to the CLK fall} -900 -150 0 0 0.2 0.2 {}
C {gates/nand3.sym} -900 -50 0 0 {name=x30 WN=1.26 WP=0.84}
C {lab_pin.sym} -940 -70 0 0 {name=l139 lab=AMPREQ}
C {lab_pin.sym} -940 -50 0 0 {name=l140 lab=TRKRAWB}
C {lab_pin.sym} -940 -30 0 0 {name=l141 lab=PDB}
C {lab_pin.sym} -860 -50 0 1 {name=l142 lab=AMPRAWB}
C {lab_pin.sym} -900 -90 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} -900 -10 0 0 {name=l144 lab=VSS}
C {gates/inverter.sym} -750 -50 0 0 {name=x31 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -790 -50 0 0 {name=l145 lab=AMPRAWB}
C {lab_pin.sym} -710 -50 0 1 {name=l146 lab=AMPRAW}
C {lab_pin.sym} -750 -90 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} -750 -10 0 0 {name=l148 lab=VSS}
C {gates/inverter.sym} -600 -50 0 0 {name=x32 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -640 -50 0 0 {name=l149 lab=AMPRAW}
C {lab_pin.sym} -560 -50 0 1 {name=l150 lab=TOP2B}
C {lab_pin.sym} -600 -90 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} -600 -10 0 0 {name=l152 lab=VSS}
C {gates/inverter.sym} -450 -50 0 0 {name=x33 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} -490 -50 0 0 {name=l153 lab=TOP2B}
C {lab_pin.sym} -410 -50 0 1 {name=l154 lab=TOP2}
C {lab_pin.sym} -450 -90 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} -450 -10 0 0 {name=l156 lab=VSS}
T {cdac2 bottom plates leave the outputs 0.2 to 0.4 ns after its top plates} -900 50 0 0 0.2 0.2 {}
C {gates/inverter.sym} -900 150 0 0 {name=x34 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -940 150 0 0 {name=l157 lab=AMPRAW}
C {lab_pin.sym} -860 150 0 1 {name=l158 lab=AD1}
C {lab_pin.sym} -900 110 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} -900 190 0 0 {name=l160 lab=VSS}
C {gates/inverter.sym} -750 150 0 0 {name=x35 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -790 150 0 0 {name=l161 lab=AD1}
C {lab_pin.sym} -710 150 0 1 {name=l162 lab=AD2}
C {lab_pin.sym} -750 110 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} -750 190 0 0 {name=l164 lab=VSS}
C {gates/nor2.sym} -600 150 0 0 {name=x36 WN=0.42 WP=1.68}
C {lab_pin.sym} -640 140 0 0 {name=l165 lab=AMPRAW}
C {lab_pin.sym} -640 160 0 0 {name=l166 lab=AD2}
C {lab_pin.sym} -560 150 0 1 {name=l167 lab=AMPDB}
C {lab_pin.sym} -600 110 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} -600 190 0 0 {name=l169 lab=VSS}
C {gates/inverter.sym} -450 150 0 0 {name=x37 WN=0.42 WP=0.84 L=0.15}
C {lab_pin.sym} -490 150 0 0 {name=l170 lab=AMPDB}
C {lab_pin.sym} -410 150 0 1 {name=l171 lab=AMPD}
C {lab_pin.sym} -450 110 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} -450 190 0 0 {name=l173 lab=VSS}
T {non-overlap of TRK2 and HOLD2} -300 50 0 0 0.2 0.2 {}
C {gates/nor2.sym} -300 150 0 0 {name=x38 WN=0.42 WP=1.68}
C {lab_pin.sym} -340 140 0 0 {name=l174 lab=AMPDB}
C {lab_pin.sym} -340 160 0 0 {name=l175 lab=HOLD2DLY}
C {lab_pin.sym} -260 150 0 1 {name=l176 lab=TRK2PRE}
C {lab_pin.sym} -300 110 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} -300 190 0 0 {name=l178 lab=VSS}
C {gates/nor2.sym} -300 300 0 0 {name=x39 WN=0.42 WP=1.68}
C {lab_pin.sym} -340 290 0 0 {name=l179 lab=AMPD}
C {lab_pin.sym} -340 310 0 0 {name=l180 lab=TRK2DLY}
C {lab_pin.sym} -260 300 0 1 {name=l181 lab=HOLD2PRE}
C {lab_pin.sym} -300 260 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} -300 340 0 0 {name=l183 lab=VSS}
C {gates/inverter.sym} -150 150 0 0 {name=x40 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -190 150 0 0 {name=l184 lab=TRK2PRE}
C {lab_pin.sym} -110 150 0 1 {name=l185 lab=TD1}
C {lab_pin.sym} -150 110 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} -150 190 0 0 {name=l187 lab=VSS}
C {gates/inverter.sym} 0 150 0 0 {name=x41 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -40 150 0 0 {name=l188 lab=TD1}
C {lab_pin.sym} 40 150 0 1 {name=l189 lab=TRK2DLY}
C {lab_pin.sym} 0 110 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 0 190 0 0 {name=l191 lab=VSS}
C {gates/inverter.sym} -150 300 0 0 {name=x42 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -190 300 0 0 {name=l192 lab=HOLD2PRE}
C {lab_pin.sym} -110 300 0 1 {name=l193 lab=HD3}
C {lab_pin.sym} -150 260 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} -150 340 0 0 {name=l195 lab=VSS}
C {gates/inverter.sym} 0 300 0 0 {name=x43 WN=0.42 WP=0.84 L=0.3}
C {lab_pin.sym} -40 300 0 0 {name=l196 lab=HD3}
C {lab_pin.sym} 40 300 0 1 {name=l197 lab=HOLD2DLY}
C {lab_pin.sym} 0 260 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 0 340 0 0 {name=l199 lab=VSS}
C {gates/inverter.sym} 150 150 0 0 {name=x44 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} 110 150 0 0 {name=l200 lab=TRK2PRE}
C {lab_pin.sym} 190 150 0 1 {name=l201 lab=TRK2B}
C {lab_pin.sym} 150 110 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 150 190 0 0 {name=l203 lab=VSS}
C {gates/inverter.sym} 300 150 0 0 {name=x45 WN=1.26 WP=2.52 L=0.15}
C {lab_pin.sym} 260 150 0 0 {name=l204 lab=TRK2B}
C {lab_pin.sym} 340 150 0 1 {name=l205 lab=TRK2}
C {lab_pin.sym} 300 110 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 300 190 0 0 {name=l207 lab=VSS}
C {gates/inverter.sym} 150 50 0 0 {name=x46 WN=0.84 WP=1.68 L=0.15}
C {lab_pin.sym} 110 50 0 0 {name=l208 lab=TRK2PRE}
C {lab_pin.sym} 190 50 0 1 {name=l209 lab=AMPB}
C {lab_pin.sym} 150 10 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 150 90 0 0 {name=l211 lab=VSS}
C {gates/inverter.sym} 300 50 0 0 {name=x47 WN=1.26 WP=2.52 L=0.15}
C {lab_pin.sym} 260 50 0 0 {name=l212 lab=AMPB}
C {lab_pin.sym} 340 50 0 1 {name=l213 lab=AMP}
C {lab_pin.sym} 300 10 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 300 90 0 0 {name=l215 lab=VSS}
C {gates/nand2.sym} 150 300 0 0 {name=x48 WN=0.84 WP=0.84}
C {lab_pin.sym} 110 290 0 0 {name=l216 lab=HOLD2PRE}
C {lab_pin.sym} 110 310 0 0 {name=l217 lab=PDB}
C {lab_pin.sym} 190 300 0 1 {name=l218 lab=HOLD2B}
C {lab_pin.sym} 150 260 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 150 340 0 0 {name=l220 lab=VSS}
C {gates/inverter.sym} 300 300 0 0 {name=x49 WN=2 WP=4 L=0.15}
C {lab_pin.sym} 260 300 0 0 {name=l221 lab=HOLD2B}
C {lab_pin.sym} 340 300 0 1 {name=l222 lab=HOLD2}
C {lab_pin.sym} 300 260 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 300 340 0 0 {name=l224 lab=VSS}
T {wire loads: phases cross the converter, about 100 um each} -900 450 0 0 0.2 0.2 {}
C {parax_cap.sym} -900 500 0 0 {name=CCLKI gnd=VSS value=15f m=1}
C {lab_pin.sym} -900 490 0 0 {name=l225 lab=CLKI}
C {parax_cap.sym} -800 500 0 0 {name=CTOP1 gnd=VSS value=15f m=1}
C {lab_pin.sym} -800 490 0 0 {name=l226 lab=TOP1}
C {parax_cap.sym} -700 500 0 0 {name=CAZ gnd=VSS value=15f m=1}
C {lab_pin.sym} -700 490 0 0 {name=l227 lab=AZ}
C {parax_cap.sym} -600 500 0 0 {name=CBOOT gnd=VSS value=15f m=1}
C {lab_pin.sym} -600 490 0 0 {name=l228 lab=BOOT}
C {parax_cap.sym} -500 500 0 0 {name=CHOLD1 gnd=VSS value=15f m=1}
C {lab_pin.sym} -500 490 0 0 {name=l229 lab=HOLD1}
C {parax_cap.sym} -400 500 0 0 {name=CTOP2 gnd=VSS value=15f m=1}
C {lab_pin.sym} -400 490 0 0 {name=l230 lab=TOP2}
C {parax_cap.sym} -300 500 0 0 {name=CTRK2 gnd=VSS value=15f m=1}
C {lab_pin.sym} -300 490 0 0 {name=l231 lab=TRK2}
C {parax_cap.sym} -200 500 0 0 {name=CHOLD2 gnd=VSS value=15f m=1}
C {lab_pin.sym} -200 490 0 0 {name=l232 lab=HOLD2}
C {parax_cap.sym} -100 500 0 0 {name=CAMP gnd=VSS value=15f m=1}
C {lab_pin.sym} -100 490 0 0 {name=l233 lab=AMP}
