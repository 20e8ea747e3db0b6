* divider bench for the runner tests
vsupply vdd 0 {vdd}
rtop vdd half 1k
rbottom half 0 1k
xdut in out vdd 0 chimatch_lna
rin in 0 1k
.control
op
let half_v = v(half)
print half_v
.endc
.end
