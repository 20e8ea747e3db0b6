* two-tone deck that sets its tone level in volts, without pdbm
.param vpk=6.3m

vsupply vdd 0 {vdd}
vtone1 src 0 dc 0 sin(0 {vpk} 1.0g)
vtone2 src2 src dc 0 sin(0 {vpk} 1.01g)
rsource src2 in 50
rload out 0 50
xdut in out vdd 0 chimatch_lna
.tran 2p 130n 0 2p
.end
