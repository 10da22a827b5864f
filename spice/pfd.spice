* Phase-frequency detector

.subckt pfd vdd vss ref_in fb up upb dn dnb pwin

* Input inverters
* Identical on both inputs. The NMOS is wide for the PMOS, so the threshold sits a little below mid-rail,
* where a slow reference edge and a fast divider edge give the same delay.
xbrn ckr ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbrp ckr ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbfn ckf fb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbfp ckf fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Up state
* arm is discharged while the input is low and charged by the reset, so q rises at the next rising input edge.
* It floats high for the rest of the high phase, which holds q low after the reset.
* arm while the input is low
xau1 armu ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* disarm at the reset
xau3 armu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* series PMOS of the NOR, sized for the rising q
xqu1 qus armu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqu2 qu ckr qus vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast fall from the reset
xqu3 qu armu vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqu4 qu ckr vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Down state
xad1 armd ckf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xad3 armd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqd1 qds armd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqd2 qd ckf qds vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqd3 qd armd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqd4 qd ckf vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Reset
* NAND of both states and two inverters, whose delay lets the pump turn fully on at the slow corner
xr1 rstb qu rs1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr2 rs1 qd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr3 rstb qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr4 rstb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xr5 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr6 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Up drivers
* Strong NMOS in both stages, so that each PMOS switch turns on before its partner turns off.
* Every driver is 2.5 times its first cut, so that the 6 fF of routing to the pump moves the offset
* by about 4 ps. The first cut was so weak that the routing slowed the up switch's turn-off and
* moved the loop's lock point 20 ps.
xou1 upb qu vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
xou2 upb qu vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15
+ ad=1.087 as=1.087 pd=8.08 ps=8.08
xou3 up upb vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15
+ ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xou4 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78

* Down drivers
* Three stages, so that dn leads dnb. Strong PMOS in the last two, so that each NMOS switch turns on
* before its partner turns off. The dn pull-down is twice the others' ratio, so that the dn switch
* turns off as fast as the up switch and the offset sits within 2 ps of zero at tt.
xod1 dna qd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xod2 dna qd vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15
+ ad=1.522 as=1.522 pd=11.08 ps=11.08
xod3 dn dna vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xod4 dn dna vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
xod5 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
+ ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xod6 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15
+ ad=0.9135 as=0.9135 pd=6.88 ps=6.88

* Wire loads
* 50 um of met2 to the pump switches at 0.1 fF/um
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f

* Phase window
* slow falls through the long foot about 300 ps after either state rises, and the latch takes its level
* at the reset. The reset pulses at every comparison, so a short pulse can never be swallowed.
xw1 wps qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2 slow qd wps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5 slow vdd wns vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3 wns qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4 wns qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6 late slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw7 late slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xw16 early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw17 early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Window latch
* The reset device sits next to the latch in each branch, so that no floating node is shared between them.
xw8 pwinb rst wsa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xw9 wsa late vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xw10 pwin rst wsb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xw15 wsb early vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xw11 pwin pwinb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw12 pwin pwinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw13 pwinb pwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw14 pwinb pwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends pfd
