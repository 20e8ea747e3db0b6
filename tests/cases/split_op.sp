* chimatch_lna output stage bias and path gains at 1 GHz
vsupply vdd 0 {vdd}
vsignal src 0 dc 0 ac 1
rsource src in_board 50
cblock_in in_board in 100n
cblock_out out out_board 100n
rload out_board 0 50
xdut in out vdd 0 chimatch_lna

.control
op
let gm5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]
let gmb6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gmbs]
let vgs5 = v(xdut.d3)
let vds5 = v(out)
let vgs6 = v(xdut.d2)-v(out)
let vds6 = {vdd}-v(out)
let vsb6 = v(out)
print gm5 gm6 gmb6 vgs5 vds5 vgs6 vds6 vsb6
ac lin 1 1e9 1e9
let gain_cg = mag(v(xdut.d2)/v(in))
let gain_cs = mag(v(xdut.d3)/v(in))
let gain_out = mag(v(out)/v(in))
print gain_cg gain_cs gain_out
.endc
.end
