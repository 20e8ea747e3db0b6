* extracted netlist with a capacitor that cannot be read
.subckt chimatch_lna in out vdd vss
Cw0 d2 d3 one_femto
.ends chimatch_lna
