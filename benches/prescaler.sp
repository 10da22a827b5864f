* Prescaler maximum input frequency

.param fin=3.6e9 rsrc=220
.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}

* source ib from a PMOS mirror as the bias block does
iref pref 0 20u
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive from the tank
* The sine rides on vdd like the tank about its centre tap, and 220 ohm a side is half the tank's
* parallel resistance at 27 C. Each side swings half the vco bench's differential amplitude at ss,
* the smallest of the corners, which falls with the coil's resistance from 1.44 V at -40 C to
* 0.80 V at 125 C.
btp tp vdd v = (0.72 - 0.32*(temper + 40)/165)*sin(2*pi*fin*time)
btn tn vdd v = -(0.72 - 0.32*(temper + 40)/165)*sin(2*pi*fin*time)
rtp tp inp {rsrc}
rtn tn inn {rsrc}

* buffer, first divide-by-2 and its load
xcml vdd 0 inp inn vdd ib clk cml2cmos
xdiva vdd 0 clk vdd q tspc_div2
xdivb vdd 0 q vdd q4 tspc_div2
* clk_phy input of the PHY
cphy q 0 50f
* div8 clock input
cdiv8 q4 0 6f

.options method=trap

.control
set num_threads=1

* search fmax upward from 3.6 GHz
* A divider can pass again above its first failure, so the scan climbs in 0.4 GHz steps to the
* first failure and then halves the gap below it twice, and fmax reads within 0.1 GHz below the
* lowest failing frequency. Each run starts from the operating point, where the buffer's bias and
* self-biased inverter are already settled, so 3 ns covers the coupling capacitors and the
* dividers' first states.
let fpass = 0
let ffail = 0
let fnow = 3.6e9
let fstep = 0.4e9
let fend = 7.2e9
let k = 0
while k lt 14
  setplot const
  let tstep = 1/(50*fnow)
  let tstop = 3e-9 + 32/fnow
  alterparam fin = $&fnow
  reset
  echo "search: run $&k at fin = $&fnow Hz"
  tran $&tstep $&tstop 0 $&tstep

  * count input cycles per output period over six q and two q4 periods
  let ok = 1
  let j = 1
  let tlast = 0
  while j le 7
    let tq = 0
    meas tran tq when v(q)=$&vhalf rise=$&j td=3n
    if j gt 1
      let n = (tq - tlast)*const.fnow
      let ok = ok & (tq gt 0) & (abs(n - 2) lt 0.1)
    end
    let tlast = tq
    let j = j + 1
  end
  let tr1 = 0
  let tr2 = 0
  let tr3 = 0
  meas tran tr1 when v(q4)=$&vhalf rise=1 td=3n
  meas tran tr2 when v(q4)=$&vhalf rise=2 td=3n
  meas tran tr3 when v(q4)=$&vhalf rise=3 td=3n
  let n4 = (tr2 - tr1)*const.fnow
  let n5 = (tr3 - tr2)*const.fnow
  let ok = ok & (tr1 gt 0) & (abs(n4 - 4) lt 0.1) & (abs(n5 - 4) lt 0.1)
  echo "search: q4 periods $&n4 $&n5 input cycles, division ok $&ok"

  * climb until the first failure, then halve the gap below it
  if ok = 1
    let const.fpass = const.fnow
  else
    echo "search: division by 2 broken at $&const.fnow Hz"
    let const.ffail = const.fnow
  end
  if const.ffail = 0
    let const.fnow = const.fnow + const.fstep
    if const.fnow gt const.fend
      break
    end
  else
    if const.ffail - const.fpass lt 0.15e9
      break
    end
    let const.fnow = (const.fpass + const.ffail)/2
  end
  destroy all
  let const.k = const.k + 1
end

* print the figure
let fmax_ghz = fpass/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
