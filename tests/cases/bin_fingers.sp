* multi-finger instance against separate fingers
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
vgate in 0 0.7
.control
op
let drawn_id = i(v.xdut.vdrawn)
let fingers_id = i(v.xdut.vfingers)
print drawn_id
print fingers_id
.endc
.end
