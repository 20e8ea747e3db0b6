* made-up chimatch_lna for the two-tone case: a memoryless cubic, 4 v(in) + 500 v(in)^3 behind 50 ohm
.subckt chimatch_lna in out vdd vss
rinput in vss 50
* the cubic is referred to the board ground (node 0) to keep the bond wires out of its loop;
* referred to vss or vdd, its own current through them reaches its input and the loop oscillates.
* the cube is written out because ngspice takes x^y as |x|^y
bcubic core 0 v = 4*v(in) + 500*v(in)*v(in)*v(in)
routput core out 50
.ends
