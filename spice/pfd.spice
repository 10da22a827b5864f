* Phase-frequency detector

.subckt pfd vdd vss ref_in fb en up upb dn dnb pwin

* Receivers
* Both invert, so the core sees each rising pin edge as a falling edge. The reference receiver's NMOS is
* wider, which lowers its threshold so that the 85 ps reference edge and the 35 ps fb edge from div8
* reach ckr and ckf with the same delay (within 2.5 ps at every corner).
xrrn ckr ref_in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xrrp ckr ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrfn ckf fb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrfp ckf fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Up flip-flop
* Four NAND gates: u1 takes the falling ckr while ub is idle, u3 and u5 are the latch that
* disarms the state after a reset until ckr has risen again, and ub (low when up is active)
* needs u1, u3 and the reset. Its NMOS stack is wide because its fall starts the pump. The PMOS
* on rstd is wider than the other two because it returns ub after the reset and so sets the pulse
* width (see the delay stage).
xgu1n0 gu1s0 ub vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu1n1 u1 ckr gu1s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu1p0 u1 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu1p1 u1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu3n0 gu3s0 u5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu3n1 u3 u1 gu3s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu3p0 u3 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu3p1 u3 u5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu5n0 gu5s0 rstd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu5n1 u5 u3 gu5s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu5p0 u5 u3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu5p1 u5 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgun0 gus0 rstd vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgun1 gus1 u3 gus0 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgun2 ub u1 gus1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgup0 ub u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgup1 ub u3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgup2 ub rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78

* Down flip-flop
* The same gates for ckf
xgd1n0 gd1s0 db vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd1n1 d1 ckf gd1s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd1p0 d1 ckf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd1p1 d1 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd3n0 gd3s0 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd3n1 d3 d1 gd3s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd3p0 d3 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd3p1 d3 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd5n0 gd5s0 rstd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd5n1 d5 d3 gd5s0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd5p0 d5 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd5p1 d5 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgdn0 gds0 rstd vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgdn1 gds1 d3 gds0 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgdn2 db d1 gds1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xgdp0 db d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgdp1 db d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgdp2 db rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78

* Reset
* NAND of both active states. It reads ub and db through small inverters of its own, because a
* gate on u1 and d1 loaded the later side's edge by the charge of its stack and so stretched the
* width difference with the error. The inverters are small to keep ub and db light, and the NAND's
* NMOS is doubled for its two-high stack.
xrun ur ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrup ur ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn dr db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp dr db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgrn0 grs0 dr vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgrn1 rst ur grs0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgrp0 rst ur vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgrp1 rst dr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay stage
* Two inverters from rst to rstd. rd1's PMOS and rstd's NMOS are doubled so that the reset edge
* is sharp on the 14 um of gates that rstd drives. The shortest up and down pulses at the pump's
* pins are then about 245 ps at tt, 310 ps at ss and 195 ps at ff, long enough for the pump's
* switches to turn fully on. Shorter pulses leave the drivers unsettled at the reset and raise the
* width difference above the error. Longer pulses widen the spread of the pump's offset across the
* window, because the up and down currents differ most while both are on.
xdl1n rd1 rst dls vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1p rd1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdlon rstd rd1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdlop rstd rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* Clear
* en low holds rd1 high and so both states reset, while the dividers are held. The clear only
* slows rd1's fall, when a reset ends, so the delay from rst's fall to rstd's fall is kept.
* twice the stage's NMOS, so that the stack releases the reset about as fast as the inverter did
xdlen dls en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* least width, because it only holds rd1 high while en is low and loads rd1 by about 0.3 fF
xdlep rd1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* State buffers
* ub and db drive only their own flip-flop and two small inverters, so that each reaches the rail
* before the reset acts and rises from there whatever the error. A heavily loaded ub stopped near
* 0.2 V at a level set by the error and made the width difference 1.8 times the error. The second
* inverter of each pair carries the drivers and the window, sized for about 35 fF.
xuin ui ub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuip ui ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xubn uo ui vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xubp uo ui vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
xdin di db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdip di db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdbn do di vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xdbp do di vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98

* Up drivers
* upb drives the main switch through two inverters and up drives the dummy through a transmission
* gate and an inverter, sized so that the two cross within about 12 ps at every corner. The upb
* pull-down (3.6 um) sets when the up switch turns on against the down switch. Together with the
* narrow dn pull-down it moves the pump's offset by -2 to -4 ps with slow devices at -40 C and by
* under 2.3 ps at tt, ss and ff, against a 2.4 um upb and a 2.1 um dn pull-down. The slow upb fall
* of the weaker one seems to make the up switch's turn-on follow the PMOS threshold.
* The final stages drive the pump's 10 um switches and 6 fF of routing each.
xuan ua uo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xuap ua uo vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xutn ut vdd uo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xutp ut vss uo vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
+ ad=0.406 as=0.406 pd=3.38 ps=3.38
xuon upb ua vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15
+ ad=1.044 as=1.044 pd=7.78 ps=7.78
xuop upb ua vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15
+ ad=1.827 as=1.827 pd=13.18 ps=13.18
xuqn up ut vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15
+ ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xuqp up ut vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15
+ ad=1.827 as=1.827 pd=13.18 ps=13.18

* Down drivers
* dnb drives the dummy through two inverters and dn the main switch through the gate and an inverter.
* The dn pull-down is narrow, so that the down switch turns off later and makes up for the earlier
* up turn-on from the stronger upb pull-down at tt, ss and ff.
xdan da do vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdap da do vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdtn dt vdd do vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdtp dt vss do vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
+ ad=0.406 as=0.406 pd=3.38 ps=3.38
xdon dnb da vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
+ ad=0.609 as=0.609 pd=4.78 ps=4.78
xdop dnb da vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
xdqn dn dt vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdqp dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
+ ad=1.218 as=1.218 pd=8.98 ps=8.98

* Phase window
* any rises when either state is active and charges rcn through 12 kohm of res_high_po into about
* 10 fF. late then rises about 300 ps after the first state at tt, so pwin is set by errors above
* 275 ps at tt, 185 ps at ff and 390 ps at ss. The RC sets most of that time, so it moves less
* over corners than a chain of gates would.
xwan0 was0 do vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwan1 any uo was0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwap0 any uo vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwap1 any do vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwr any rcn vss sky130_fd_pr__res_high_po_0p35 l=12
xwc rcn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwl1n lateb rcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl1p lateb rcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwl2n late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwl2p late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* both rises when the second state goes active. Its two PMOS stacks are built in both orders, so that
* the clock comes as early whichever state arrives last.
xwbp0 wbs0 do vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbp1 both uo wbs0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbp2 wbs1 uo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbp3 both do wbs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbn0 both uo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwbn1 both do vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwkn bothb both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwkp bothb both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Window flip-flop
* Static master and slave, clocked by both. pwin takes late at the instant of each comparison and
* holds it until the next one. late only returns low after the states reset, well after the clock
* edge, and rcn discharges during the idle part of the cycle, so no data edge races the clock.
xwmn late bothb wm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwmp late both wm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwmin wmb wm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwmip wmb wm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwmfn wmf wmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwmfp wmf wmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwmkn wmf both wm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwmkp wmf bothb wm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsn wmb both ws vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsp wmb bothb ws vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwon pwin ws vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwop pwin ws vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwsfn wsf pwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwsfp wsf pwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwskn wsf bothb ws vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwskp wsf both ws vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd
