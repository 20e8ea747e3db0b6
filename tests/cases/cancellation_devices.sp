* chimatch_lna cancellation case: drain noise of single devices at the block's operating point
vsupply vdd 0 {vdd}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
{elements}

.control
set num_threads=1
op
{operating}
{analyses}
.endc
.end
