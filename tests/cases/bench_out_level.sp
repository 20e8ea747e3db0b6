* output level bench for the runner tests
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
rin in 0 1k
.control
op
let out_v = v(out)
print out_v
.endc
.end
