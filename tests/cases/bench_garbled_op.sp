* bench that prints an operating-point figure the runner cannot read
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
rin in 0 1k
.control
op
echo "m1__gm = 1.2.3"
.endc
.end
