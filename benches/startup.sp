* chimatch_lna bias start-up after a 1 us ramp, a 10 ms ramp, a 1 us supply dropout and a release from the zero-current state

* the .op takes the dc value, and each transient starts from its own pwl
vsupply vdd_board 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply vdd_board vdd 0.05
rreturn vss 0 0.05

* 50 ohm source and load through their DC blocks, as on the board
rsource in_board 0 50
cblock_in in_board in 100n
cblock_out out out_board 100n
rload out_board 0 50

xdut in out vdd vss chimatch_lna

* clamps that hold the core in its zero-current state (nr at vss, pr at vdd) while
* hold is high; they stay open in the ramp and dropout runs
vhold hold 0 dc 0 pwl(0 0 1 0)
sclamp_nr xdut.xbias.nr vss hold 0 clamp
sclamp_pr xdut.xbias.pr vdd hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
save v(xdut.xbias.ns) i(vsupply)

* intended values
* a first Newton pass from zero can drive the kit's res_xhigh_po body expression
* into a sqrt error, which voids the run, so the .op starts with gmin stepping
option noopiter
op
let vns_op_mv = 1000*v(xdut.xbias.ns)
let idd_op_ma = -1000*i(vsupply)
let full = @vsupply[dc]
print vns_op_mv idd_op_ma
* in the zero-current state ns sits at the leakage through the core resistor, far below
* 1 mV, and on it sits at 150 mV or more at every corner; 50 mV tells the two apart
let op_on = vns_op_mv gt 50
print op_on
set on = "$&op_on"
set vns_op = "$&vns_op_mv"
set idd_op = "$&idd_op_ma"
set full = "$&full"

* 1 us ramp
* the DC blocks keep the supply current off its .op value for some 50 us after
* the ramp even when the bias is up, so the window opens at 80 us
alter @vsupply[pwl] = [ 0 0 1u $full ]
tran 10n 100u 0 20n
let window = time ge 80u
let fast_ref_dev = vecmax(window*abs(1000*v(xdut.xbias.ns)/$vns_op - 1))
let fast_idd_dev = vecmax(window*abs(-1000*i(vsupply)/$idd_op - 1))
let started_fast = (fast_ref_dev le 0.1) & (fast_idd_dev le 0.1)
print fast_ref_dev fast_idd_dev started_fast
set fast = "$&started_fast"

* 10 ms ramp
alter @vsupply[pwl] = [ 0 0 10m $full ]
tran 10u 12m 0 10u
let window = time ge 11m
let slow_ref_dev = vecmax(window*abs(1000*v(xdut.xbias.ns)/$vns_op - 1))
let slow_idd_dev = vecmax(window*abs(-1000*i(vsupply)/$idd_op - 1))
let started_slow = (slow_ref_dev le 0.1) & (slow_idd_dev le 0.1)
print slow_ref_dev slow_idd_dev started_slow
set slow = "$&started_slow"

* dropout from full supply
alter @vsupply[pwl] = [ 0 $full 10u $full 10.05u 0 11.05u 0 11.1u $full ]
tran 10n 100u 0 20n
let window = time ge 80u
let dropout_ref_dev = vecmax(window*abs(1000*v(xdut.xbias.ns)/$vns_op - 1))
let dropout_idd_dev = vecmax(window*abs(-1000*i(vsupply)/$idd_op - 1))
let started_dropout = (dropout_ref_dev le 0.1) & (dropout_idd_dev le 0.1)
print dropout_ref_dev dropout_idd_dev started_dropout
set dropout = "$&started_dropout"

* zero-current state at full supply, released after 1 us
alter @vsupply[pwl] = [ 0 $full 1 $full ]
alter @vhold[pwl] = [ 0 1 1u 1 1.01u 0 ]
* in and out start from the levels of a block without bias, so the DC blocks
* recharge for longer than after a ramp and the window opens at 180 us
tran 10n 200u 0 20n
let window = time ge 180u
let held_ref_dev = vecmax(window*abs(1000*v(xdut.xbias.ns)/$vns_op - 1))
let held_idd_dev = vecmax(window*abs(-1000*i(vsupply)/$idd_op - 1))
let started_held = (held_ref_dev le 0.1) & (held_idd_dev le 0.1)
print held_ref_dev held_idd_dev started_held
set held = "$&started_held"

let started = $on * $fast * $slow * $dropout * $held
print started
.endc
.end
