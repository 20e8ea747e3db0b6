* chimatch_lna S21 from .ac alone, 1 V source behind 50 ohm into a 50 ohm load
vsupply vdd_board 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source in_board 50
rload out_board 0 50

* package written out, with the values of benches/package.sp
cblock_in in_board in_wire 100n
lbond_in in_wire in_bond 1n
rbond_in in_bond in 0.1
cpad_in in 0 150f
cblock_out out_wire out_board 100n
lbond_out out out_bond 1n
rbond_out out_bond out_wire 0.1
cpad_out out 0 150f
lbond_vdd1 vdd_board vdd_bond1 1n
rbond_vdd1 vdd_bond1 vdd 0.1
lbond_vdd2 vdd_board vdd_bond2 1n
rbond_vdd2 vdd_bond2 vdd 0.1
lbond_vss1 vss vss_bond1 1n
rbond_vss1 vss_bond1 0 0.1
lbond_vss2 vss vss_bond2 1n
rbond_vss2 vss_bond2 0 0.1

xdut in out vdd vss chimatch_lna

.control
set num_threads=1

* band, 10 MHz steps
ac lin 111 0.1g 1.2g
let s21 = db(2*mag(v(out_board)))
let s21_least_db = vecmin(s21)
let s21_greatest_db = vecmax(s21)
let s21_flatness_db = s21_greatest_db - s21_least_db
print s21_least_db s21_greatest_db s21_flatness_db
.endc
.end
