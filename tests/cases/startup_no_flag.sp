* start-up bench that prints its intended values but no started flag
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
.control
set num_threads=1
op
let vns_op_mv = 1000*v(xdut.xbias.ns)
print vns_op_mv
.endc
.end
