* bench that includes a file that is not beside it
.include absent.sp
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
.end
