Pump currents after en_source and en rise

.param running=0

* Supply
vsup vdd 0 dc {vdd}

* Bias mirror in place of the bias block
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Drive en_source and en from the logic with 100 ps edges
vsrc srcd 0 pwl(0 {running*vdd} 20n {running*vdd} 20.1n {vdd})
rsrc srcd en_source 1k
csrc en_source 0 10f
ven end 0 pwl(0 0 20n 0 20.1n {vdd})
ren end en 1k
cen en 0 10f

* Pumps at mid-rail
* One has up held on and one has dn held on, each into vctrl held at mid-rail, as at wake.
vst st 0 dc {vdd/2}
vmu st stu dc 0
xsu vdd 0 vdd 0 0 vdd en en_source 0 ibu stu stu cp
vmd st std dc 0
xsd vdd 0 0 vdd vdd 0 en en_source 0 ibn std std cp

.options method=trap reltol=1e-4

.control
set num_threads=1

* Run both enables together, then en alone with the sources already running
* The first run gives the sources' own settling from standby, which must end within the 320 ns
* that the sequencer waits between en_osc and en_cp.
foreach running 0 1
  alterparam running = $running
  reset
  if $running = 1
    echo "en rises with the sources already running"
    set tag = ""
  else
    echo "en and en_source rise together"
    set tag = "_cold"
  end

  * Run 400 ns after en rises
  tran 50p 420n
  let iup = -i(vmu)*1e6
  let idn = i(vmd)*1e6
  meas tran up_final avg iup from=380n to=420n
  meas tran dn_final avg idn from=380n to=420n
  echo "up_final_ua$tag = $&up_final"
  echo "dn_final_ua$tag = $&dn_final"

  * Take the last time outside 2% of the final current
  let up_out = abs(iup - up_final) - 0.02*abs(up_final)
  let dn_out = abs(idn - dn_final) - 0.02*abs(dn_final)
  meas tran up_last when up_out=0 fall=last
  meas tran dn_last when dn_out=0 fall=last
  let wake_up_ns = (up_last - 20n)*1e9
  let wake_dn_ns = (dn_last - 20n)*1e9
  echo "wake_up_ns$tag = $&wake_up_ns"
  echo "wake_dn_ns$tag = $&wake_dn_ns"
  destroy all
end
.endc
.end
