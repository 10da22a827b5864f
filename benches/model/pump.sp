Gopril model pump currents
.include "@HEADER@"
.include "@NETLIST@"

vsup vdd 0 {vdd}

* bias mirror
* 20 uA into each pump's ib, as the pump bench gives it
ibs pbd 0 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* static pumps, one with up held on and one with dn held on, vctrl forced by vst
vst st 0 {vdd/2}
vmu st stu 0
xsu vdd 0 vdd 0 0 vdd vdd vdd 0 ibu stu stu cp
vmd st std 0
xsd vdd 0 0 vdd vdd 0 vdd vdd 0 ibn std std cp

.control
set num_threads=1
dc vst 0 @VDD@ @STEP@
let up = -i(vmu)
let dn = i(vmd)
let n = length(up)
let k = 0
while k lt n
  let vk = v(st)[k]
  let uk = up[k]
  let dk = dn[k]
  echo pump_point = $&vk $&uk $&dk
  let k = k + 1
end
.endc

.end
