Trip points of the edge stages
.include "@HEADER@"
.include "@NETLIST@"

* Supply
vsup vdd 0 dc {vdd}

* Stage copies
.include "@STAGES@"

.control
set num_threads=1
set filetype=binary
@SWEEPS@
.endc
.end
