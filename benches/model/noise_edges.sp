Edge noise of the divider's fb driver and the detector's receivers
.include "@HEADER@"
.include "@NETLIST@"

* Supply
vsup vdd 0 dc {vdd}

* Drive the reference through 50 ohm with 100 ps edges
vrefs refsrc 0 dc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsrc ref_in 50
* pad and ESD estimate
cpad ref_in 0 300f

* Drive fb through the divider's output stage
* The three inverters are those of div8's fb driver. Their input starts 85 ps early, so that the
* edges meet near the detector's zero-charge point.
vfbs sb3 0 dc {vdd} pulse({vdd} 0 {2n-85p} 40p 40p 4.9n 10n)
xfb1p fa sb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb1n fa sb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfb2n fbb fa 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb3p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xfb3n fb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* div8's own 5 fF and 150 um of met2 to the detector at 0.1 fF/um
cfb fb 0 20f

* Bias mirror for the pump
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm ib pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Detector and pump at lock, vctrl held
xpfd vdd 0 ref_in fb vdd up upb dn dnb pwin pfd
* routing from the detector to the pump, 6 fF each as in the analog top
cwup up 0 6f
cwupb upb 0 6f
cwdn dn 0 6f
cwdnb dnb 0 6f
cpw pwin 0 10f
vpre preset 0 dc 0
xcp vdd 0 up upb dn dnb vdd vdd preset ib vctrl vfilt cp
vctrl vctrl 0 dc {vdd/2}
cfilt vfilt 0 34p

* Each stage alone for its noise
.include "@STAGES@"

.options method=trap

.control
set num_threads=1
set filetype=binary

* edges at lock
save v(ref_in) v(xpfd.ckr) v(sb3) v(fa) v(fbb) v(fb) v(xpfd.ckf) v(up) v(dn) v(o1) v(o2) v(o3) v(xrx.ckr) v(xrx.ckf)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW_EDGES@

* noise of each stage at its trip point
@NOISE@
.endc
.end
