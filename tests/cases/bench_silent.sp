* bench that prints nothing
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
rin in 0 1k
.control
op
.endc
.end
