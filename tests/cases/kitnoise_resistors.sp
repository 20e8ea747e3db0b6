* thermal noise of kit poly resistors, each read alone across a noiseless 1 Tohm load
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.temp 27
vxhigh axhigh 0 dc 0 ac 1
xxhigh axhigh bxhigh 0 sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1
rxhigh bxhigh 0 1e12 noisy=0
vhigh ahigh 0 dc 0 ac 1
xhigh ahigh bhigh 0 sky130_fd_pr__res_high_po_1p41 l=5 mult=1 m=1
rhigh bhigh 0 1e12 noisy=0
* copies on 1 V give the resistances
vxhigh_dc cxhigh 0 1
xxhigh_dc cxhigh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1
vhigh_dc chigh 0 1
xhigh_dc chigh 0 0 sky130_fd_pr__res_high_po_1p41 l=5 mult=1 m=1
.control
op
let r_xhigh = 1/abs(i(vxhigh_dc))
let r_high = 1/abs(i(vhigh_dc))
print r_xhigh r_high
noise v(bxhigh) vxhigh lin 2 1e6 2e6 1
setplot previous
let s_xhigh = onoise_spectrum[0]^2
print s_xhigh
destroy all
noise v(bhigh) vhigh lin 2 1e6 2e6 1
setplot previous
let s_high = onoise_spectrum[0]^2
print s_high
.endc
.end
