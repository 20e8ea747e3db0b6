* bench that includes a file beside it
.include part.sp
vsupply vdd 0 {vdd}
xdut in out vdd 0 chimatch_lna
.end
