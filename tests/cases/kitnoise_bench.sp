* thermal noise of each kit resistor that the block draws, read alone across a noiseless 1 Tohm load
vxhigh35 axhigh35 0 dc 0 ac 1
xxhigh35 axhigh35 bxhigh35 0 sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1
rxhigh35 bxhigh35 0 1e12 noisy=0
vxhigh69 axhigh69 0 dc 0 ac 1
xxhigh69 axhigh69 bxhigh69 0 sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=1 m=1
rxhigh69 bxhigh69 0 1e12 noisy=0
vhigh141 ahigh141 0 dc 0 ac 1
xhigh141 ahigh141 bhigh141 0 sky130_fd_pr__res_high_po_1p41 l=5 mult=1 m=1
rhigh141 bhigh141 0 1e12 noisy=0
vhigh573 ahigh573 0 dc 0 ac 1
xhigh573 ahigh573 bhigh573 0 sky130_fd_pr__res_high_po_5p73 l=5.5 mult=1 m=1
rhigh573 bhigh573 0 1e12 noisy=0
vgeneric ageneric 0 dc 0 ac 1
xgeneric ageneric bgeneric sky130_fd_pr__res_generic_po w=14 l=1.65 m=1
rgeneric bgeneric 0 1e12 noisy=0
* copies on 0.1 V give the resistances
vxhigh35_dc cxhigh35 0 0.1
xxhigh35_dc cxhigh35 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1
vxhigh69_dc cxhigh69 0 0.1
xxhigh69_dc cxhigh69 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=1 m=1
vhigh141_dc chigh141 0 0.1
xhigh141_dc chigh141 0 0 sky130_fd_pr__res_high_po_1p41 l=5 mult=1 m=1
vhigh573_dc chigh573 0 0.1
xhigh573_dc chigh573 0 0 sky130_fd_pr__res_high_po_5p73 l=5.5 mult=1 m=1
vgeneric_dc cgeneric 0 0.1
xgeneric_dc cgeneric 0 sky130_fd_pr__res_generic_po w=14 l=1.65 m=1
.control
op
let r_xhigh35 = 0.1/abs(i(vxhigh35_dc))
let r_xhigh69 = 0.1/abs(i(vxhigh69_dc))
let r_high141 = 0.1/abs(i(vhigh141_dc))
let r_high573 = 0.1/abs(i(vhigh573_dc))
let r_generic = 0.1/abs(i(vgeneric_dc))
print r_xhigh35 r_xhigh69 r_high141 r_high573 r_generic
noise v(bxhigh35) vxhigh35 lin 2 1e6 2e6 1
setplot previous
let s_xhigh35 = onoise_spectrum[0]^2
print s_xhigh35
destroy all
noise v(bxhigh69) vxhigh69 lin 2 1e6 2e6 1
setplot previous
let s_xhigh69 = onoise_spectrum[0]^2
print s_xhigh69
destroy all
noise v(bhigh141) vhigh141 lin 2 1e6 2e6 1
setplot previous
let s_high141 = onoise_spectrum[0]^2
print s_high141
destroy all
noise v(bhigh573) vhigh573 lin 2 1e6 2e6 1
setplot previous
let s_high573 = onoise_spectrum[0]^2
print s_high573
destroy all
noise v(bgeneric) vgeneric lin 2 1e6 2e6 1
setplot previous
let s_generic = onoise_spectrum[0]^2
print s_generic
.endc
.end
