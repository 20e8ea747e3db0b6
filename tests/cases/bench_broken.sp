* bench with a missing subcircuit
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
xother in 0 no_such_cell
.control
op
let x = 1
print x
.endc
.end
