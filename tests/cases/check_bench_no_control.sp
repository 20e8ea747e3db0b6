* bench without a .control block
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
.op
.end
