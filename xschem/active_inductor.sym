v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 0 -24 0 {}
A 4 -16 0 8 0 180 {}
A 4 0 0 8 0 180 {}
A 4 16 0 8 0 180 {}
L 4 24 0 30 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=port dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -40 -58 0 0 0.2 0.2 {}
T {@name} 45 28 0 0 0.2 0.2 {}
T {port} -36 -24 0 0 0.2 0.2 {}
T {vdd} 5 -36 0 0 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
