* chimatch_lna supply impedance at the die with the package (draft)

vsupply vdd_board 0 {vdd}
lbond_vdd vdd_board vdd_bond 0.5n
rbond_vdd vdd_bond vdd 0.05
lbond_vss vss vss_bond 0.5n
rbond_vss vss_bond 0 0.05
rsource in_board 0 50
cblock_in in_board in 100n
rload out_board 0 50
cblock_out out out_board 100n

xdut in out vdd vss chimatch_lna

* 1 A of AC current between the die rails reads as impedance
iprobe vss vdd dc 0 ac 1

.control
ac dec 50 10e6 10e9
let zdie = mag(v(vdd) - v(vss))
meas ac zmax_ohm max zdie from=50e6 to=6e9
meas ac z1g_ohm find zdie at=1e9
print zmax_ohm z1g_ohm
.endc
.end
