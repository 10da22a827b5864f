* Pump bench, detector, pump and filter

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
