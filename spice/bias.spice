* Constant-gm bias

.subckt bias vdd vss en ib_cp ib_buf vb

* enable inverter
* minimum size, it drives only switch gates
Xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier, 10 uA a branch
* W/L 2 with long L for matching
Xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units of M1 (K = 4)
Xm2a pgate nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2b pgate nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2c pgate nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2d pgate nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 8.5 kohm, trimmed for 20 uA outputs at tt
Xrs nsrc vss vss sky130_fd_pr__res_high_po_0p69 l=17
* W/L 10 keeps Vsg near 1.1 V at 10 uA, the long-channel pfet threshold being about 0.9 V
Xm3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm4 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output mirrors, 20 uA each
* Each output is two units of M3 as separate instances, because the device
* models ignore mult. There is no cascode: a consumer node at vdd - 0.45 V leaves
* no room for two saturated pfets at 1.71 V, and the plain mirror moves only
* about 3% across the 0.4 V to vdd - 0.45 V window.
Xo_cp_a ib_cp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xo_cp_b ib_cp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xo_buf_a ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xo_buf_b ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xo_vb_a vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xo_vb_b vb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* disable switches
* minimum size, they only hold pgate at vdd and nbias at vss
Xoff_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoff_n nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up
* The sense node is high whenever M1 carries no current, and Xst then pulls pgate
* toward vss. It senses a level rather than an edge, so it starts the core from en
* on a settled supply as well as from a supply ramp. Xst goes to vss, not to nbias,
* because a strong injector into nbias ties pgate to nbias and holds a 1 uA state
* on a slow ramp at ss and -40 C.
* weak pull-up, about 3 uA while enabled (L = 4 avoids the L > 8 bin, whose pclm goes negative at ss)
Xsen_p sense enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a copy of M1, so sense falls well before the core reaches its current
Xsen_n sense nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum size, holds sense low while disabled
Xsen_off sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* L = 1 limits the kick to about 50 uA
Xst pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
