* Pump bench, static pumps and filter resistor

* Supply and bias
* The pumps' own mirrors of the 20 uA bias
vsup vdd 0 dc {vdd}
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Static pumps for the up and down currents
* One has up held on and one has dn held on, with vctrl forced by vst.
vst st 0 dc {vdd/2}
vmu st stu dc 0
xsu vdd 0 vdd 0 0 vdd vdd vdd 0 ibu stu stu cp
vmd st std dc 0
xsd vdd 0 0 vdd vdd 0 vdd vdd 0 ibn std std cp

* Filter resistor for Icp times R
vr1 r1 0 dc 1
xlr r1 r2 r3 0 lpf
vr2 r2 0 dc 0
