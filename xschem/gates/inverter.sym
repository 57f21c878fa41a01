v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP L=@L"
template="name=x1 WN=0.42 WP=0.84 L=0.15"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
L 4 -40 0 -30 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
L 4 30 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -25 -8 0 0 0.15 0.15 {}
T {@name} -25 -45 0 0 0.15 0.15 {}
