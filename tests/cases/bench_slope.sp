* supply slope of the stand-in block, a second simulation for the gm and gds columns
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
rin in 0 1k
.control
dc vsupply 1.79 1.81 0.02
let current = -i(vsupply)
let slope_ms = (current[1] - current[0])/0.02*1000
print slope_ms
.endc
.end
