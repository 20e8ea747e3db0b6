* made-up chimatch_lna for the path two-tone case: d3 is a known polynomial of the input delayed by 2.3 ns
.subckt chimatch_lna in out vdd vss
tdelay in vss late vss z0=50 td=2.3n
rterm late vss 50
* products are written out because ngspice takes x^y as |x|^y
bcore d3 vss v = 4*v(late,vss) + 50*v(late,vss)*v(late,vss) - 2000*v(late,vss)*v(late,vss)*v(late,vss)
ccouple d3 out 3.1831p
rdc out vss 1meg
rbleed vdd vss 10k
.ends
