* Control node leakage with the pump idle and the oscillator running

* A 1 Tohm shunt on every node keeps the varactors' inner nodes from leaving the operating-point
* matrix singular, where Newton drives a varactor's charge expression past cosh's range. It adds
* under 0.01 nA to the node's current. KLU in place of the default solver avoids the same overflow
* in the operating point with the extracted buffer at tt and -40 C.
.options method=trap rshunt=1e12 klu

* supplies
* The pump, the oscillator and the bench mirror have their own sources.
vcore vdd 0 {vdd}
vsupc vddc 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* Stands in for the bias block's PMOS mirror drains, 20 uA each into vb, ib and the pump's ib.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp ibcp mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle pump
* The detector's outputs at rest, each through its driver's 1 kohm: up and dn low.
vup upd 0 0
rup upd up 1k
vupb upbd 0 {vdd}
rupb upbd upb 1k
vdn dnd 0 0
rdn dnd dn 1k
vdnb dnbd 0 {vdd}
rdnb dnbd dnb 1k
ven en 0 {vdd}
vpre preset 0 0
xcp vddc 0 up upb dn dnb en en preset ibcp vctrl vfilt cp
* routing from the detector, 6 fF each as in the analog top
cwup up 0 6f
cwupb upb 0 6f
cwdn dn 0 6f
cwdnb dnb 0 6f

* filter and oscillator, band 7
xlpf vctrl vfilt vtune 0 lpf
xvco vdd 0 vtune vdd vdd vdd 0 en vb outp outn vco
xbuf vdd 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f
* control line from pump and filter to the varactors, 200 um of met2
cwctrl vctrl 0 20f

* hold the control node at mid-rail, then at the window's low and high points
* vfilt is held directly, and vctrl through 1 kohm so that the tank's ripple stays on the pump's
* node. The two sources' currents add up to the node's leakage. One run steps through the three
* points, because an operating point after a reset sometimes fails to converge.
vhold hold 0 pwl(0 {vdd/2} 245n {vdd/2} 246n {vdd/2-0.45} 490n {vdd/2-0.45} 491n {vdd/2+0.45})
rhold hold vctrl 1k
vholdf vfilt 0 pwl(0 {vdd/2} 245n {vdd/2} 246n {vdd/2-0.45} 490n {vdd/2-0.45} 491n {vdd/2+0.45})

* guess the varactor nodes
.nodeset v(vtune)={vdd/2} v(xvco.tap1)={vdd/2} v(xvco.tap2)={2*vdd/3} v(xvco.tap3)={5*vdd/6}
+ v(xvco.v1p)={vdd/2} v(xvco.v1n)={vdd/2} v(xvco.v2p)={2*vdd/3} v(xvco.v2n)={2*vdd/3}
+ v(xvco.v3p)={5*vdd/6} v(xvco.v3n)={5*vdd/6}
+ v(xvco.xvar1p.p2)={vdd/2} v(xvco.xvar1n.p2)={vdd/2} v(xvco.xvar2p.p2)={vdd/2}
+ v(xvco.xvar2n.p2)={vdd/2} v(xvco.xvar3p.p2)={vdd/2} v(xvco.xvar3n.p2)={vdd/2}


* start kick, 5 mA for 100 ps
ikick outn outp pulse(0 5m 0.2n 20p 20p 100p 1)

.control
set num_threads=1
set worst = 0
set ripplemax = 0

* run through the three points
* A 6 ps step gives 50 points a tank cycle at 3.3 GHz.
tran 6p 736n 0 6p
let vd = v(outp) - v(outn)
let ileak = -(i(vhold) + i(vholdf))

* leakage and ripple at each point
* The tank's amplitude follows the tail bias, whose MIM settles with a time constant of about
* 40 ns, and the varactors' mean charge follows the amplitude. The current into the node decays
* with it (56 nA at 60 ns, 0.4 nA at 180 ns at tt and -40 C), so it is averaged over 100 whole
* tank cycles from 200 ns after each step, and the drift between the two halves is printed beside it.
foreach start 200 445 690
  let tstart = $start*1e-9
  set label = mid
  if $start > 300
    set label = low
  end
  if $start > 600
    set label = high
  end
  meas tran tfirst when vd=0 rise=1 from=$&tstart
  meas tran thalf when vd=0 rise=51 from=$&tstart
  meas tran tlast when vd=0 rise=101 from=$&tstart
  let period = (tlast - tfirst)/100
  meas tran qfirst integ ileak from=tfirst to=thalf
  meas tran qsecond integ ileak from=thalf to=tlast
  let leak_signed = (qfirst + qsecond)/(tlast - tfirst)*1e9
  let leak_abs = abs(leak_signed)
  let drift = (qsecond/(tlast - thalf) - qfirst/(thalf - tfirst))*1e9
  echo leak_{$label}_na = $&leak_signed
  echo leak_drift_{$label}_na = $&drift

  * second harmonic at the pump's node and at the varactor row
  let wave = 4*pi*(time - tfirst)/period
  let pc = v(vctrl)*cos(wave)
  let ps = v(vctrl)*sin(wave)
  let rc = v(vtune)*cos(wave)
  let rs = v(vtune)*sin(wave)
  meas tran pcos integ pc from=tfirst to=tlast
  meas tran psin integ ps from=tfirst to=tlast
  meas tran rcos integ rc from=tfirst to=tlast
  meas tran rsin integ rs from=tfirst to=tlast
  let pump_mv = 2e3*sqrt(pcos^2 + psin^2)/(tlast - tfirst)
  let row_mv = 2e3*sqrt(rcos^2 + rsin^2)/(tlast - tfirst)
  let fosc = 1e-9/period
  echo fosc_{$label}_ghz = $&fosc
  echo ripple_{$label}_mv = $&pump_mv
  echo row_ripple_{$label}_mv = $&row_mv

  if leak_abs > $worst
    set worst = "$&leak_abs"
  end
  if pump_mv > $ripplemax
    set ripplemax = "$&pump_mv"
  end
end

echo leak_na = $worst
echo ripple_mv = $ripplemax
.endc

.end
