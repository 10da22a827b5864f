Detector, pump and filter at lock
.param tdf=0 tclk=2n vic={vdd/2} vck={vdd} enl={vdd} prl=0 enosc=0 kick=0 vtune={vdd/2}

* Supply
vsup vdd 0 dc {vdd}

* Drive the reference through 50 ohm with 100 ps edges
vref refsrc 0 dc 0 pulse(0 {vck} {tclk} 100p 100p 4.9n 10n)
rref refsrc ref_in 50
* pad and ESD estimate, as in the loop
cpad ref_in 0 300f

* Drive the feedback clock through the divider's output stage
* The three inverters are those of div8's fb driver, so that fb has the loop's 35 to 40 ps edges.
* Their input starts 70 ps early, for their delay less the reference pad's, so that tdf = 0 puts the
* comparison near the zero-charge point.
vfbs sb3 0 dc {vck} pulse({vck} 0 {tclk+tdf-70p} 40p 40p 4.9n 10n)
xfb1p fa sb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb1n fa sb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfb2n fbb fa 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb3p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xfb3n fb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* div8's own 5 fF and 150 um of met2 to the detector at 0.1 fF/um
cfb fb 0 20f

* Bias mirror
* Stands in for the bias block's PMOS drains, 20 uA into each pump's ib and the oscillator's vb and ib.
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm ib pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu ibu pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn ibn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Detector, pump and filter
* Each has its own supply for its power, and vmeas reads the charge into the filter.
ven en 0 dc {enl}
vpre preset 0 dc {prl}
vsupd vddd 0 dc {vdd}
vsupc vddc 0 dc {vdd}
xpfd vddd 0 ref_in fb vddd up upb dn dnb pwin pfd
* routing from the detector to the pump, 6 fF each as in the analog top
cwup up 0 6f
cwupb upb 0 6f
cwdn dn 0 6f
cwdnb dnb 0 6f
* pwin drives one flip-flop of the logic and 100 um of wire
cpw pwin 0 10f
xcp vddc 0 up upb dn dnb en en preset ib vcp vfilt cp
vmeas vcp vctrl dc 0
xlpf vctrl vfilt vtune 0 lpf
* The oscillator control port, 1.6 pF at mid-rail and tt
cvco vtune 0 1.6p
.ic v(vctrl)={vic} v(vfilt)={vic} v(vtune)={vic}
* Start both detector states idle, because a state left active from the operating point would pump
* for the first 2 ns and upset the pump's matching loop for tens of nanoseconds
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd}

* Static pumps for the up and down currents
* One has up held on and one has dn held on, with vctrl forced by vst.
vst st 0 dc {vdd/2}
vmu st stu dc 0
xsu vdd 0 vdd 0 0 vdd vdd vdd 0 ibu stu stu cp
vmd st std dc 0
xsd vdd 0 0 vdd vdd 0 vdd vdd 0 ibn std std cp

* Oscillator for the gain
* Band 7, loaded by its buffer and tuned through 10 kohm as by the filter. It stays off in the pump runs.
vsupo vddo 0 dc {vdd}
xmpv vbo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb ibo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtun tun 0 dc {vtune}
rtun tun vco_ctrl 10k
veno eno 0 dc {enosc}
xvco vddo 0 vco_ctrl vddo vddo vddo 0 eno vbo outp outn vco
xbuf vddo 0 outp outn eno ibo clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f
* Kick the tank so that each gain run skips the start-up
ikick outn outp dc 0 pulse(0 {kick} 2.2n 20p 20p 100p 1)

* Filter resistor for Icp times R
vr1 r1 0 dc 1
xlr r1 r2 r3 0 lpf
vr2 r2 0 dc 0

.options method=trap reltol=1e-4

.control
set num_threads=1

* Read the supply and the filter resistor
op
set vd = $&v(vdd)
let vmid = v(vdd)/2
set vmid = $&vmid
let vlo = vmid - 0.45
set vlo = $&vlo
let vhi = vmid + 0.45
set vhi = $&vhi
let rf = 1/(-i(vr1))
set rf = $&rf
echo "r_filter_ohm = $rf"

* Measure static pump currents at the window ends and mid-rail
dc vst $vlo $vhi 0.45
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
let rup = iup[1]*1e-6*$rf
let rdn = idn[1]*1e-6*$rf
let icp_r_v = (rup + rdn)/2
let icp_up_lo_ua = iup[0]
let icp_up_ua = iup[1]
let icp_up_hi_ua = iup[2]
let icp_dn_lo_ua = idn[0]
let icp_dn_ua = idn[1]
let icp_dn_hi_ua = idn[2]
echo "icp_up_lo_ua = $&icp_up_lo_ua"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_up_hi_ua = $&icp_up_hi_ua"
echo "icp_dn_lo_ua = $&icp_dn_lo_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_dn_hi_ua = $&icp_dn_hi_ua"
echo "icp_r_v = $&icp_r_v"
destroy all

* Find the zero-charge phase at the low end, mid-rail and high end
* The runs keep 10 ps steps, because at 20 and 40 ps a comparison's net charge at tt moved by up
* to 0.12 fC (6 ps of offset) from its figure at 10 ps.
set starts = ( $vlo $vmid $vhi )
set d1 = -10e-12
set d2 = 10e-12
let k = 0
foreach v0 $starts
  alterparam vic = $v0
  alterparam tdf = $d1
  reset
  tran 10p 42n
  meas tran qa integ i(vmeas) from=31n to=41n
  meas tran ra when v(ref_in)=$vmid rise=4
  meas tran fa when v(fb)=$vmid rise=4
  set qa = $&qa
  let pa = fa - ra
  set pa = $&pa
  destroy all

  alterparam tdf = $d2
  reset
  tran 10p 42n
  meas tran qb integ i(vmeas) from=31n to=41n
  meas tran rb when v(ref_in)=$vmid rise=4
  meas tran fb when v(fb)=$vmid rise=4
  set qb = $&qb
  let pb = fb - rb
  set pb = $&pb
  destroy all

  let slope = ($qb - $qa)/($pb - $pa)
  set slope = $&slope
  let off = ($pa - $qa/$slope)*1e12
  set off = $&off
  echo "start $v0 V: charge $qa $qb C at $pa $pb s"

  * Run once more at the zero for the ripple, mid-rail only
  if $&k = 1
    let d3 = $d1 + (-$qa/$slope)
    set d3 = $&d3
    alterparam tdf = $d3
    reset
    tran 10p 42n
    meas tran qc integ i(vmeas) from=31n to=41n
    meas tran rc when v(ref_in)=$vmid rise=4
    meas tran fc when v(fb)=$vmid rise=4
    let pc = fc - rc
    meas tran ipfd avg i(vsupd) from=31n to=41n
    meas tran icp avg i(vsupc) from=31n to=41n
    let pfd_mw = -ipfd*$vd*1e3
    let cp_mw = -icp*$vd*1e3
    echo "pfd_mw = $&pfd_mw"
    echo "cp_mw = $&cp_mw"
    let off = (pc - qc/$slope)*1e12
    set off = $&off
    echo "mid-rail check: charge $&qc C at $&pc s"
    wrdata spur.txt v(vctrl)
  end

  if $&k = 0
    set off_low = $off
  end
  if $&k = 1
    set off_mid = $off
  end
  if $&k = 2
    set off_high = $off
  end
  destroy all
  let k = k + 1
end
echo "offset_low_ps = $off_low"
echo "offset_mid_ps = $off_mid"
echo "offset_high_ps = $off_high"
let worst = abs($off_low)
if abs($off_mid) > worst
  let worst = abs($off_mid)
end
if abs($off_high) > worst
  let worst = abs($off_high)
end
echo "offset_ps = $&worst"
destroy all

* Measure the oscillator gain at mid-rail +- 0.1 V
* A 6 ps step gives 50 points a tank cycle at 3.3 GHz.
alterparam vck = 0
alterparam enl = 0
alterparam enosc = $vd
alterparam kick = 5m
let m = 0
foreach dv -0.1 0.1
  let vt = $vmid + $dv
  set vt = $&vt
  alterparam vtune = $vt
  reset
  tran 6p 10n 0 6p
  let vdif = v(outp) - v(outn)
  meas tran tfirst when vdif=0 rise=1 td=3.5n
  meas tran tlast when vdif=0 rise=12 td=3.5n
  meas tran swing pp vdif from=9n to=10n
  let fghz = 11/(tlast - tfirst)*1e-9
  set fghz = $&fghz
  set swing = $&swing
  echo "oscillator at $vt V: $fghz GHz, $swing V peak to peak at 10 ns"
  if $&m = 0
    set flo = $fghz
  else
    set fhi = $fghz
  end
  destroy all
  let m = 1
end
let kvco_mhz_v = ($fhi - $flo)/0.2*1e3
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "osc_swing_v = $swing"
destroy all
alterparam enosc = 0
alterparam kick = 0
alterparam vtune = $vmid

* Preset from 0 V with the clocks stopped and the pump off
* The clocks' first edges are moved past the run's end, because their breakpoints alone made
* the stopped circuit take five steps a nanosecond.
alterparam tclk = 2u
alterparam vck = 0
alterparam enl = 0
alterparam prl = $vd
alterparam vic = 0
reset
tran 1n 1u
wrdata preset.txt v(vctrl) v(vfilt)
echo "preset_target_v = $vmid"
.endc
.end
