Pump currents after en rises

* Supply
vsup vdd 0 dc {vdd}

* Bias mirror in place of the bias block
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Drive en from the logic with a 100 ps edge
ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren ens en 1k
cen en 0 10f

* Pumps at mid-rail
* One has up held on and one has dn held on, each into vctrl held at mid-rail, as at wake.
vst st 0 dc {vdd/2}
vmu st stu dc 0
xsu vdd 0 vdd 0 0 vdd en 0 ibu stu stu cp
vmd st std dc 0
xsd vdd 0 0 vdd vdd 0 en 0 ibn std std cp

.options method=trap reltol=1e-4

.control
set num_threads=1

* Run 400 ns after en rises
tran 50p 420n
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
meas tran up_final avg iup from=380n to=420n
meas tran dn_final avg idn from=380n to=420n
echo "up_final_ua = $&up_final"
echo "dn_final_ua = $&dn_final"

* Take the last time outside 2% of the final current
let up_out = abs(iup - up_final) - 0.02*abs(up_final)
let dn_out = abs(idn - dn_final) - 0.02*abs(dn_final)
meas tran up_last when up_out=0 fall=last
meas tran dn_last when dn_out=0 fall=last
let wake_up_ns = (up_last - 20n)*1e9
let wake_dn_ns = (dn_last - 20n)*1e9
echo "wake_up_ns = $&wake_up_ns"
echo "wake_dn_ns = $&wake_dn_ns"
.endc
.end
