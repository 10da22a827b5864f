Pump bench, preset from 0 V
.include "@HEADER@"
.include "@NETLIST@"
.param tdf=0 tclk=2u vic=0 vck=0 enl=0 prl={vdd}
.include "@CORE@"
.include "@LOADS@"
.options method=trap reltol=1e-4

.control
set num_threads=1
save v(vctrl) v(vfilt)

* Preset with the clocks stopped and the pump off
* The clocks' first edges lie past the run's end, because their breakpoints alone made the stopped
* circuit take five steps a nanosecond.
tran 1n 1u
wrdata preset.txt v(vctrl) v(vfilt)
.endc
.end
