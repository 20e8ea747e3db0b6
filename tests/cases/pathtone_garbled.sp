* chimatch_lna path two-tone case with its read-out garbled
vsupply vdd 0 {vdd}
rsource in 0 50
rload out 0 50
xdut in out vdd 0 chimatch_lna

.control
set num_threads=1
op
let fundamental_re = v(out)
prnt fundamental_re
ehco "fundamental_im 0"
.endc
.end
