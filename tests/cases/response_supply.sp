* chimatch_lna board impedance with the package, supply bond wires set by lsupply
.param lsupply=0.5n
.param rsupply=0.05
vsupply vdd_board 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src in_board 50
cblock_in in_board in_wire 100n
lbond_in in_wire in_bond 1n
rbond_in in_bond in 0.1
cpad_in in 0 150f
lbond_out out out_bond 1n
rbond_out out_bond out_wire 0.1
cpad_out out 0 150f
cblock_out out_wire out_board 100n
rload out_board 0 50
lbond_vdd vdd_board vdd_bond {lsupply}
rbond_vdd vdd_bond vdd {rsupply}
lbond_vss vss vss_bond {lsupply}
rbond_vss vss_bond 0 {rsupply}
xdut in out vdd vss chimatch_lna

.control
set num_threads=1
ac lin 12 0.1g 1.2g
let zboard = v(in_board)/(-i(vsource))
let zboard_re_1200 = real(zboard[11])
let zboard_im_1200 = imag(zboard[11])
print zboard_re_1200 zboard_im_1200
.endc
.end
