* bench that probes an inner net of the bias cell
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
.control
op
let inner = v(xdut.xbias.ns) + v(xdut.g1)
let device = @m.xdut.x12.msky130_fd_pr__nfet_01v8[id]
print inner
.endc
.end
