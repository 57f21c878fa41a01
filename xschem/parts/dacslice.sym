v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP WCN=@WCN WB=@WB"
template="name=x1 WN=0.42 WP=0.84 WCN=0.42 WB=6"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 50 -70 50 100 {}
L 4 50 100 -50 100 {}
L 4 -50 100 -50 -70 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=UP dir=in}
L 4 -60 -60 -50 -60 {}
T {UP} -45 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=DN dir=in}
L 4 -60 -40 -50 -40 {}
T {DN} -45 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=HOLD dir=in}
L 4 -60 -20 -50 -20 {}
T {HOLD} -45 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VREFP dir=inout}
L 4 -60 0 -50 0 {}
T {VREFP} -45 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VREFN dir=inout}
L 4 -60 20 -50 20 {}
T {VREFN} -45 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VCM dir=inout}
L 4 -60 40 -50 40 {}
T {VCM} -45 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
L 4 -60 60 -50 60 {}
T {VDD} -45 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
L 4 -60 80 -50 80 {}
T {VSS} -45 74 0 0 0.12 0.12 {}
B 5 57.5 -62.5 62.5 -57.5 {name=BP dir=inout}
L 4 50 -60 60 -60 {}
T {BP} 45 -66 0 1 0.12 0.12 {}
B 5 57.5 -42.5 62.5 -37.5 {name=BN dir=inout}
L 4 50 -40 60 -40 {}
T {BN} 45 -46 0 1 0.12 0.12 {}
T {@symname} -40 -90 0 0 0.15 0.15 {}
T {@name} 10 -90 0 0 0.15 0.15 {}
