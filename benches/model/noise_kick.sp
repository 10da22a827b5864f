Oscillator charge kicks for the impulse sensitivity function
.include "@HEADER@"
.include "@NETLIST@"

* Supplies
* The core, the buffer and the bench mirror have their own sources, as in the oscillator bench.
vcore vdd 0 {vdd}
vbuf vddb 0 {vdd}
vmir vddm 0 {vdd}

* Bias mirror
* Stands in for the bias block's PMOS mirror drains, 20 uA each into vb and ib.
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

* Start kick
istart outn outp pulse(0 5m 0.2n 20p 20p 100p 1)

* Charge kicks
* Short triangles of equal charge into outp and out of outn, one every few periods. vkick reads
* the charge that each one carried.
ikick outn kin pwl(@KICKS@)
vkick kin outp dc 0

* Current into the pair's common source node, for the pushing runs
itail 0 xvco.s pwl(@TAIL@)

.options method=trap

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(xvco.gp) v(xvco.gn) v(xvco.mp) v(xvco.mn) v(xvco.s) i(vkick)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@
.endc
.end
