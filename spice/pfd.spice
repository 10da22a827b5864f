* Phase-frequency detector

.subckt pfd vdd vss ref_in fb up upb dn dnb pwin

* Reference input buffer
* Small first stage to keep the load on the 50 ohm line light
xrb1n rin ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb1p rin ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrb2n rclk rin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb2p rclk rin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Feedback input buffer
* An exact copy of the reference buffer, so that both inputs see the same delay
xfb1n fin fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb1p fin fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb2n fclk fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2p fclk fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Up flip-flop with D tied high
* The gates on the reset loop (n2, q, qb) are widened to keep the overlap near 200 ps
xgu1n1 n1u n4u gu1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu1n2 gu1_s1 n2u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu1p1 n1u n4u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu1p2 n1u n2u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu2n1 n2u n1u gu2_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgu2n2 gu2_s1 rclk gu2_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgu2n3 gu2_s2 clr vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgu2p1 n2u n1u vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgu2p2 n2u rclk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgu2p3 n2u clr vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgu3n1 n3u n2u gu3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu3n2 gu3_s1 rclk gu3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu3n3 gu3_s2 n4u vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu3p1 n3u n2u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu3p2 n3u rclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu3p3 n3u n4u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu4n1 n4u n3u gu4_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu4n2 gu4_s1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu4p1 n4u n3u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu4p2 n4u clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgu5n1 qu n2u gu5_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu5n2 gu5_s1 qbu vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu5p1 qu n2u vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu5p2 qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu6n1 qbu qu gu6_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu6n2 gu6_s1 n3u gu6_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu6n3 gu6_s2 clr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgu6p1 qbu qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu6p2 qbu n3u vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgu6p3 qbu clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Down flip-flop with D tied high
* A copy of the up flip-flop
xgd1n1 n1d n4d gd1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd1n2 gd1_s1 n2d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd1p1 n1d n4d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd1p2 n1d n2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd2n1 n2d n1d gd2_s1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgd2n2 gd2_s1 fclk gd2_s2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgd2n3 gd2_s2 clr vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgd2p1 n2d n1d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgd2p2 n2d fclk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgd2p3 n2d clr vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgd3n1 n3d n2d gd3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd3n2 gd3_s1 fclk gd3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd3n3 gd3_s2 n4d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd3p1 n3d n2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd3p2 n3d fclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd3p3 n3d n4d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd4n1 n4d n3d gd4_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd4n2 gd4_s1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd4p1 n4d n3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd4p2 n4d clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd5n1 qd n2d gd5_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd5n2 gd5_s1 qbd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd5p1 qd n2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd5p2 qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd6n1 qbd qd gd6_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd6n2 gd6_s1 n3d gd6_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd6n3 gd6_s2 clr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgd6p1 qbd qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd6p2 qbd n3d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgd6p3 qbd clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Reset
* Wide because it drives six clear inputs; its own delay and the flip-flops' set the overlap
xgr1n1 clr qu gr1_s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgr1n2 gr1_s1 qd vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgr1p1 clr qu vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgr1p2 clr qd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* Up drivers
* up and upb drive the PMOS switches, so both final stages have a strong NMOS. The fast falling edge
* turns the next switch on before the other turns off, which keeps the pump's source node still.
xou1n uo1 qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xou1p uo1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xou2n up uo1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xou2p up uo1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xou3n qu vdd uo2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xou3p qu vss uo2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xou4n upb uo2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xou4p upb uo2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Down drivers
* dn and dnb drive the NMOS switches, so both final stages have a strong PMOS for a fast rising edge
xod1n do1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xod1p do1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xod2n dn do1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xod2p dn do1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xod3n qd vdd do2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xod3p qd vss do2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xod4n dnb do2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
+ ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xod4p dnb do2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Wire loads
* 50 um of met2 to the pump switches at 0.1 fF/um
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f

* Phase window pulse, up or down
* Taken from q through its own small inverters, which load the up and down paths alike and keep
* the pulse as wide as the overlap, so that the delay line never swallows it at lock
xwpun pu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwpup pu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwpdn pd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwpdp pd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw0n1 por pu gw0_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw0n2 gw0_s1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw0p1 por pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw0p2 por pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Window delay
* Six long-channel inverters, so that pwin rises for a phase error beyond about 300 ps
xwd1n wdl1 por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd1p wdl1 por vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd2n wdl2 wdl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd2p wdl2 wdl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd3n wdl3 wdl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd3p wdl3 wdl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd4n wdl4 wdl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd4p wdl4 wdl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd5n wdl5 wdl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd5p wdl5 wdl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwd6n pdl wdl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwd6p pdl wdl5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.33
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Window flip-flop
* Samples the pulse at its own delayed edge, so pwin is high when the pulse outlasted the delay.
* Minimum-size gates, since it only runs once a reference cycle.
xgw1n1 n1w n4w gw1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw1n2 gw1_s1 n2w vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw1p1 n1w n4w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw1p2 n1w n2w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw2n1 n2w n1w gw2_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw2n2 gw2_s1 pdl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw2p1 n2w n1w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw2p2 n2w pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw3n1 n3w n2w gw3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgw3n2 gw3_s1 pdl gw3_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgw3n3 gw3_s2 n4w vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgw3p1 n3w n2w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw3p2 n3w pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw3p3 n3w n4w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw4n1 n4w n3w gw4_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw4n2 gw4_s1 por vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw4p1 n4w n3w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw4p2 n4w por vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw5n1 qw n2w gw5_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw5n2 gw5_s1 qbw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw5p1 qw n2w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw5p2 qw qbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw6n1 qbw qw gw6_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw6n2 gw6_s1 n3w vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw6p1 qbw qw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgw6p2 qbw n3w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwo1n pwin qbw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwo1p pwin qbw vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends pfd
