Pump current noise at lock and filter noise at the varactor row
.include "@HEADER@"
.include "@NETLIST@"

* Supply
vsup vdd 0 dc {vdd}

* Bias mirror
* Stands in for the bias block's PMOS drain, 20 uA into ib.
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm ib pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pump with both switches on
* At lock the up and down pulses overlap for the reset delay, so both sources reach vctrl.
vpre preset 0 dc 0
xcp vdd 0 vdd 0 vdd 0 vdd vdd preset ib vhold vfilt cp
* the filter's capacitor node, idle while preset is low
cfilt vfilt 0 34p
rfilt vfilt 0 1g

* Hold vctrl and sense its current
vhold vhold 0 dc @VCTRL@ ac 1
hsense sense 0 vhold 1

* Filter alone
* An ideal current source feeds it, so only its resistors are left. The inductor sets its DC level
* without noise and resonates with the filter near 30 Hz, far below the band. The 1.6 pF stands in
* for the oscillator's control port.
vlevel level 0 dc @VCTRL@ ac 1
llevel level lctrl 1meg
xlpf lctrl lfilt ltune 0 lpf
cport ltune 0 1.6p

.control
set num_threads=1
set filetype=binary
noise v(sense) vhold dec 5 1e3 1e9
setplot noise1
write @RAW_PUMP@
noise v(ltune) vlevel dec 5 1e3 1e9
setplot noise3
write @RAW_FILTER@
.endc
.end
