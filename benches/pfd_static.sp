Static pump currents at mid-rail
.include "@HEADER@"
.include "@NETLIST@"

* Supply
vsup vdd 0 dc {vdd}

* Bias mirror in place of the bias block
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Static pumps for the current against which the gain is judged
* One has up held on and one has dn held on, both at mid-rail.
vst st 0 dc {vdd/2}
vmu st stu dc 0
xsu vdd 0 vdd 0 0 vdd vdd vdd 0 ibu stu stu cp
vmd st std dc 0
xsd vdd 0 0 vdd vdd 0 vdd vdd 0 ibn std std cp

.options reltol=1e-4

.control
set num_threads=1
op
let icp_up_static_ua = -i(vmu)*1e6
let icp_dn_static_ua = i(vmd)*1e6
echo "icp_up_static_ua = $&icp_up_static_ua"
echo "icp_dn_static_ua = $&icp_dn_static_ua"
.endc
.end
