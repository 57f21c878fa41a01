v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WB=@WB"
template="name=x1 WB=8"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=EN dir=in}
L 4 -60 -40 -50 -40 {}
T {EN} -45 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VCM dir=inout}
L 4 -60 -20 -50 -20 {}
T {VCM} -45 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
L 4 -60 0 -50 0 {}
T {VDD} -45 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
L 4 -60 20 -50 20 {}
T {VSS} -45 14 0 0 0.12 0.12 {}
B 5 57.5 -42.5 62.5 -37.5 {name=VG dir=out}
L 4 50 -40 60 -40 {}
T {VG} 45 -46 0 1 0.12 0.12 {}
T {@symname} -40 -70 0 0 0.15 0.15 {}
T {@name} 10 -70 0 0 0.15 0.15 {}
