Gopril model oscillator start
.include "@HEADER@"
.include "@NETLIST@"

.options method=trap

* supplies
vcore vdd 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror, 20 uA each into vb and ib
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-rail through 100 ohm, band 8
vtune tune 0 {vdd/2}
rtune tune vctrl 100
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

* en from the logic, 100 ps edge at 2 ns through 100 ohm
ven enr 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enr en 100

* oscillator loaded by its buffer, and the buffer by the first divider's clock input
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vdd 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

.control
set num_threads=1
* No kick: the start relies on the block's own imbalance, as in the vco bench.
tran 5p 60n 0 5p
let vd = v(outp) - v(outn)
meas tran afinal max vd from=50n to=60n
* A tank that never starts leaves an unreachable threshold, so that the measure fails.
let athr = (afinal gt 0.3)*0.9*afinal + (afinal le 0.3)*100
meas tran tstart when vd=athr rise=1
let start_ns = (tstart - 2.05e-9)*1e9
echo start_ns = $&start_ns
.endc

.end
