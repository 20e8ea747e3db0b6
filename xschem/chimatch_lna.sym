v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 40 0 {}
L 4 -60 40 40 0 {}
L 4 -80 0 -60 0 {}
L 4 40 0 80 0 {}
L 4 -20 -56 -20 -24 {}
L 4 -20 24 -20 56 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 48 0 0 0.2 0.2 {}
T {in} -55 -6 0 0 0.2 0.2 {}
T {out} 35 -16 0 1 0.2 0.2 {}
T {vdd} -15 -40 0 0 0.2 0.2 {}
T {vss} -15 26 0 0 0.2 0.2 {}
