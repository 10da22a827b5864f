Gopril divider chain from the tank to fb

.param fin=3.2e9 amp=0.8 rsrc=300
.csparam vhalf={vdd/2}

* ramp the supply from zero
Vsup vdd 0 pwl(0 0 0.5n {vdd})

* sense each block's supply current
Vmcml vdd vdd_cml 0
Vmdiva vdd vdd_diva 0
Vmdivb vdd vdd_divb 0
Vmdiv8 vdd vdd_div8 0

* source ib from a PMOS mirror as the bias block does
* An ideal current source into ib would drive the port to hundreds of volts while the supply ramps and en is still low.
Iref pref 0 20u
XMpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the buffer from a tank stand-in
* The sine rides on vdd like the tank about its centre tap, and 300 ohm a side stands for the tank's parallel resistance.
Vtp tp vdd sin(0 {amp} {fin} 0.5n)
Vtn tn vdd sin(0 {-amp} {fin} 0.5n)
Rtp tp inp {rsrc}
Rtn tn inn {rsrc}

* build the chain
Xcml vdd_cml 0 inp inn vdd ib ck32 cml2cmos
Xdiva vdd_diva 0 ck32 vdd ck16 tspc_div2
Xdivb vdd_divb 0 ck16 vdd ck8 tspc_div2
Xdiv8 vdd_div8 0 ck8 vdd fb div8

* load clk_phy and fb
* clk_phy input of the PHY
Cphy ck16 0 50f
* fb input buffer of the PFD
Cfb fb 0 10f

.options method=trap

.control
set num_threads=1

* search fmax by bisection from 3.2 GHz
* The 3.2 GHz run also gives duty and power, and the search stops there with fmax at 0 if it fails. Four halvings take the 3.2 to 6.4 GHz bracket to 0.2 GHz, so fmax reads at most 6.2 GHz.
* fmax is the highest frequency that passed, so the 0.2 GHz grid can only read lower than a finer one.
let fpass = 0
let ffail = 6.4e9
let fnow = 3.2e9
let nruns = 5
let duty = -1
let pcml = -1
let pdiva = -1
let pdivb = -1
let pdiv8 = -1
let k = 0
while k lt nruns
  setplot const
  * Take 25 points an input cycle, because the input is a source's sine and no tank. Against 50 points
  * fmax is the same, the duty within 0.1 % and each block's power within 0.5 % at tt and ss at -40 C.
  let tstep = 1/(25*fnow)
  let tstop = 12e-9 + 3.2*32/fnow
  alterparam fin = $&fnow
  reset
  save v(fb) v(ck16) i(vmcml) i(vmdiva) i(vmdivb) i(vmdiv8)
  echo "search: run $&k at fin = $&fnow Hz"
  tran $&tstep $&tstop 0 $&tstep

  * count input cycles per fb period
  * Counting starts 12 ns after power-up, because the buffer's bias and self-biased inverter settle within about 8 ns at ss and -40 C.
  let tr2 = 0
  let tr3 = 0
  let tr4 = 0
  meas tran tr2 when v(fb)=$&vhalf rise=1 td=12n
  meas tran tr3 when v(fb)=$&vhalf rise=2 td=12n
  meas tran tr4 when v(fb)=$&vhalf rise=3 td=12n
  let n1 = (tr3 - tr2)*const.fnow
  let n2 = (tr4 - tr3)*const.fnow
  echo "search: input cycles per fb period $&n1 $&n2"
  let ok = (tr2 gt 0) & (abs(n1 - 32) lt 0.5) & (abs(n2 - 32) lt 0.5)

  * stop when 3.2 GHz fails
  if ok = 0
    if const.k = 0
      echo "search: division by 32 broken at 3.2 GHz"
      break
    end
  end

  * measure duty cycle and power at 3.2 GHz
  if const.k = 0
    let hsum = 0
    let j = 0
    while j lt 8
      let rn = 1 + j
      let tup = 0
      let tdn = 0
      meas tran tup when v(ck16)=$&vhalf rise=$&rn td=12n
      meas tran tdn when v(ck16)=$&vhalf fall=1 td=$&tup
      let hsum = hsum + tdn - tup
      let j = j + 1
    end
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(ck16)=$&vhalf rise=1 td=12n
    meas tran tlast when v(ck16)=$&vhalf rise=9 td=12n
    let const.duty = 100*hsum/(tlast - tfirst)
    meas tran icml avg i(vmcml) from=$&tr2 to=$&tr4
    meas tran idiva avg i(vmdiva) from=$&tr2 to=$&tr4
    meas tran idivb avg i(vmdivb) from=$&tr2 to=$&tr4
    meas tran idiv8 avg i(vmdiv8) from=$&tr2 to=$&tr4
    let const.pcml = icml*2*vhalf*1e3
    let const.pdiva = idiva*2*vhalf*1e3
    let const.pdivb = idivb*2*vhalf*1e3
    let const.pdiv8 = idiv8*2*vhalf*1e3
  end

  * halve the bracket
  if ok = 1
    let const.fpass = const.fnow
  else
    echo "search: division by 32 broken at $&const.fnow Hz"
    let const.ffail = const.fnow
  end
  let const.fnow = (const.fpass + const.ffail)/2
  destroy all
  let const.k = const.k + 1
end

* print the figures
let fmax_ghz = fpass/1e9
echo "fmax_ghz = $&fmax_ghz"
echo "phy_duty_pct = $&duty"
echo "cml2cmos_mw = $&pcml"
echo "div2a_mw = $&pdiva"
echo "div2b_mw = $&pdivb"
echo "div8_mw = $&pdiv8"
.endc

.end
