* Prescaler maximum input frequency

.param fin=3.6e9 amp=0.5 rsrc=220
.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}

* source ib from a PMOS mirror as the bias block does
iref pref 0 20u
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive from the tank
* The sine rides on vdd like the tank about its centre tap. 220 ohm a side is half the tank's
* parallel resistance at 27 C, and amp is the smallest amplitude of the vco bench's corners.
vtp tp vdd sin(0 {amp} {fin})
vtn tn vdd sin(0 {-amp} {fin})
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

* search fmax by bisection from 3.6 GHz
* The bracket 0 to 7.2 GHz is halved five times, so fmax reads within 0.225 GHz below the true edge.
* Each run starts from the operating point, where the buffer's bias and self-biased inverter are
* already settled, so 3 ns covers the coupling capacitors and the dividers' first states.
let fpass = 0
let ffail = 7.2e9
let fnow = 3.6e9
let nruns = 5
let k = 0
while k lt nruns
  setplot const
  let tstep = 1/(50*fnow)
  let tstop = 3e-9 + 26/fnow
  alterparam fin = $&fnow
  reset
  echo "search: run $&k at fin = $&fnow Hz"
  tran $&tstep $&tstop 0 $&tstep

  * count input cycles per output period
  let tq1 = 0
  let tq2 = 0
  let tq3 = 0
  let tq4 = 0
  let tr1 = 0
  let tr2 = 0
  meas tran tq1 when v(q)=$&vhalf rise=1 td=3n
  meas tran tq2 when v(q)=$&vhalf rise=2 td=3n
  meas tran tq3 when v(q)=$&vhalf rise=3 td=3n
  meas tran tq4 when v(q)=$&vhalf rise=4 td=3n
  meas tran tr1 when v(q4)=$&vhalf rise=1 td=3n
  meas tran tr2 when v(q4)=$&vhalf rise=2 td=3n
  let n1 = (tq2 - tq1)*const.fnow
  let n2 = (tq3 - tq2)*const.fnow
  let n3 = (tq4 - tq3)*const.fnow
  let n4 = (tr2 - tr1)*const.fnow
  echo "search: input cycles per q period $&n1 $&n2 $&n3, per q4 period $&n4"
  let ok = (tq1 gt 0) & (tr1 gt 0) & (abs(n1 - 2) lt 0.25) & (abs(n2 - 2) lt 0.25) & (abs(n3 - 2) lt 0.25) & (abs(n4 - 4) lt 0.25)

  * halve the bracket
  if ok = 1
    let const.fpass = const.fnow
  else
    echo "search: division by 2 broken at $&const.fnow Hz"
    let const.ffail = const.fnow
  end
  let const.fnow = (const.fpass + const.ffail)/2
  destroy all
  let const.k = const.k + 1
end

* print the figure
let fmax_ghz = fpass/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
