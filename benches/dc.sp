* chimatch_lna supply current and bias levels, behind the package
.include package.sp

vsupply vdd_board 0 {vdd}
rsource in_board 0 50
rload out_board 0 50
xpackage in_board out_board vdd_board in out vdd vss package
xdut in out vdd vss chimatch_lna

.control
set num_threads=1
op
let idd_ma = -1000*i(vsupply)
* the core current is the drop across the core resistor over its value
let core_drop_mv = 1000*v(xdut.xbias.ns)
let vbn_v = v(xdut.vbn)
let vbp_v = v(xdut.vbp)
let in_v = v(in)
let out_v = v(out)
* M2 carries what M12 sinks through R12
let sink_drop_mv = 1000*v(xdut.s12)
print idd_ma core_drop_mv vbn_v vbp_v in_v out_v sink_drop_mv
.endc
.end
