Gopril model band table
.include "@HEADER@"
.include "@NETLIST@"

.options method=trap

* supplies
vcore vdd 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* 20 uA each into vb and ib, as the vco bench gives them.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage through 100 ohm
vtune tune 0 {vdd/2}
rtune tune vctrl 100

* band code and enable
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
ven en 0 {vdd}

* oscillator loaded by its buffer, and the buffer by the first divider's clock input
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vdd 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

* start kick
ikick outn outp pulse(0 5m 0.2n 20p 20p 100p 1)

.control
set num_threads=1
* Every point starts from its own operating point, because a step of vctrl inside a run moves the
* frequency by only 70% at once and the varactor feeds take over 100 ns to bring the rest.
@POINTS@
.endc

.end
