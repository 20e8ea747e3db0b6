v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -60 -58 0 0 0.2 0.2 {}
T {@name} -60 44 0 0 0.2 0.2 {}
T {vbn} 55 -26 0 1 0.2 0.2 {}
T {vbp} 55 14 0 1 0.2 0.2 {}
T {vdd} 5 -36 0 0 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
