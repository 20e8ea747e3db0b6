* chimatch_lna operating point of d3 with the active inductor's port
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna

.control
op
let i3 = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
let i4 = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
let i5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id])
let i9 = abs(@m.xdut.xai.xm9.msky130_fd_pr__nfet_01v8[id])
let i10 = abs(@m.xdut.xai.xm10.msky130_fd_pr__pfet_01v8[id])
let vd3 = v(xdut.d3)
let vbp = v(xdut.vbp)
let vout = v(out)
let vx = v(xdut.xai.x)
let vy = v(xdut.xai.y)
* resistor values as voltage over current, because the kit's resistors are subcircuits
let r5 = v(xdut.xai.s9)/i9
let r6 = (v(xdut.xai.y)-v(xdut.xai.z))/i10
print i3 i4 i5 i9 vd3 vbp vout vx vy r5 r6
.endc
.end
