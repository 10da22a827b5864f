Oscillator noise at bias points along the cycle
.include "@HEADER@"
.include "@NETLIST@"

* Supplies
vcore vdd 0 {vdd}
vbuf vddb 0 {vdd}
vmir vddm 0 {vdd}

* Bias mirror
iref mref 0 20u
xbiasref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control voltage, band and enable
vtune tune 0 @VCTRL@
rtune tune vctrl 100
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
ven en 0 {vdd}

* Oscillator and its buffer
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

* Hold the tank
* The sources short the tank at every frequency, so their currents are the noise that the
* devices inject into it.
vholdp outp 0 dc 0 ac 1
vholdn outn 0 dc 0

* Hold the core's inner nodes
* The pair's gates are AC coupled, so without these their bias would not follow the cycle.
* The inductors hold the DC level and leave the nodes free at the analysis frequencies.
vgp hgp 0 dc 0
lgp hgp xvco.gp 1k
vgn hgn 0 dc 0
lgn hgn xvco.gn 1k
vmp hmp 0 dc 0
lmp hmp xvco.mp 1k
vmn hmn 0 dc 0
lmn hmn xvco.mn 1k
vs hs 0 dc 0 ac 1
ls hs xvco.s 1k

* Sense the differential current
* v(sense) = (i(vholdp) - i(vholdn))/2, the current of a source from outn to outp.
hp senp 0 vholdp 0.5
hn sense senp vholdn -0.5
* v(tsense) = i(vs), the tail's current once ls is shorted
htail tsense 0 vs 1

.options method=trap

.control
set num_threads=1
set filetype=binary
@POINTS@
.endc
.end
