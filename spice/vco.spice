* K-block LC oscillator

.subckt vco vdd vss vctrl b0 b1 b2 b3 en vb outp outn

* model the coil
* Halves of 0.667 nH with k = 0.5 give 2 nH differential. Rs = wL/Q = 20.1/11 ohm a half for Q = 11 at
* 3.2 GHz and 27 C, with the PDK's met5 coefficients (tc1 3.5e-3, tc2 -7.5e-7): Q is 14.4 at -40 C and
* 8.2 at 125 C. Rp = Q wL = 442 ohm differential at 27 C. The 40 fF shunts are the coil's met5 to substrate.
lcoilp outp coilp 0.667n
lcoiln coiln outn 0.667n
kcoil lcoilp lcoiln 0.5
rcoilp coilp vdd 1.828 tc1=3.5e-3 tc2=-7.5e-7
rcoiln coiln vdd 1.828 tc1=3.5e-3 tc2=-7.5e-7
ccoilp outp vss 40f
ccoiln outn vss 40f

* load the tank wiring
* 160 um (outp) and 150 um (outn) of met5 and met4 from coil to core, bank and varactors at
* 0.25 fF/um. The outp route passes the bank on the long side.
cwoutp outp vss 40f
cwoutn outn vss 38f

* centre the band table
* The tank needs 1.24 pF differential for 3.2 GHz with 2 nH. This MIM makes up what the core, bank,
* varactors, buffer and wiring leave, so that band 7.5 sits at 3.2 GHz at mid-rail.
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

* invert the enable
* minimum devices, they drive only the bias switch
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror the tail current
* The tail sets the core current at every corner, so the rectified current of the AC-coupled pair
* cannot grow with the swing. It mirrors the 20 uA at vb 237:1 (4.75 mA), and both devices have
* L = 0.5 um to keep the tail's flicker noise and output conductance down. The port's own diode
* has the tail's finger density and length.
xmref vb vb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail s vb vss vss sky130_fd_pr__nfet_01v8 w=950 l=0.5 nf=50 ad=137.75 as=143.26 pd=964.5 ps=1003.08
* The MIM on vb filters the diode's noise with its own 5 kohm (about 4 MHz) and holds the tail gate
* against the tail's Cgd. The tail gate is never switched, because 20 uA would take over 100 ns to
* recharge it.
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* The MIM on s shorts the second harmonic at the pair's sources.
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 100 um of met2 from the port at 0.1 fF/um
cwvb vb vss 10f
* 60 um of met2 from tail to pair at 0.1 fF/um
cws s vss 6f

* bias the pair's gates and the common-gate pair
* One divider sets gb = 0.58 vdd for the pair's gates and vcas = 0.77 vdd for the common-gate pair,
* so both follow the supply and none rides on an IR drop of the core current. About 44 uA flows.
* With en low the switch opens and the divider pulls both to vss, which turns off the common-gate
* pair and leaves no core current. The low values recharge both nodes within about 10 ns of en.
xbsw btop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb1 btop vcas vss sky130_fd_pr__res_high_po w=1 l=2
xrb2 vcas gb vss sky130_fd_pr__res_high_po w=1 l=3.5
xrb3 gb vss vss sky130_fd_pr__res_high_po w=1 l=14
* decouple both nodes from the second harmonic that the gates couple back
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcgb gb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 100 um of met2 along both pairs at 0.1 fF/um
cwvcas vcas vss 10f
cwgb gb vss 10f

* couple the pair across the tank
* 120 fingers of 2 um carry 2.4 mA each at 10 uA/um. Each gate takes about 0.6 of the opposite
* tank swing through 0.8 pF against its own 0.5 pF. A third of the swing, as in the thesis, is not
* enough to start at ss and 125 C (Q 8.2). This coupling gives a small-signal loop gain of 2.4 there.
* The 5 kohm gate feeds recover the gate bias within a few ns after start-up and load the gate
* by less than 1%.
xm1p mp gp s vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm1n mn gn s vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xccp outn gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn outp gn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgp gp gb vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xrgn gn gb vss sky130_fd_pr__res_high_po w=0.35 l=0.5

* drive the tank through the common-gate pair
* Same size as the pair, so their gm match and node m stays low impedance.
xmcgp outp vcas mp vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xmcgn outn vcas mn vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* divide the swing onto node m
* C1 = 640 fF against C2 of about 0.6 pF, which is the device capacitance of node m, gives n near 0.5.
xc1p outp mp sky130_fd_pr__cap_mim_m3_1 w=17.74 l=17.74
xc1n outn mn sky130_fd_pr__cap_mim_m3_1 w=17.74 l=17.74
* 40 um of met2 from pair to divider at 0.12 fF/um
cwmp mp vss 5f
cwmn mn vss 5f

* bias the varactor taps
* Taps at 0.5, 0.67 and 0.83 of vdd track the mid-rail preset. A slice's C-V midpoint lies about
* 0.28 V above its tap less vctrl, so at 1.8 V the slices centre near vdd/2 - 0.28, vdd/2 + 0.02 and
* vdd/2 + 0.32.
* Six equal 0.41 kohm units keep the ratios over the resistor corners. The string carries 0.74 mA so
* that no tap sits behind more than 0.6 kohm, because a tap's resistance adds twice to the lag of its
* slice at the loop's crossover. en opens the string at its foot, so that it draws nothing in
* standby. The 20 um switch adds about 20 ohm, which moves the taps by under 10 mV.
xtapsw tapfoot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrdiv1 tap0a tapfoot vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrdiv2 tap0b tap0a vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrdiv3 tap1 tap0b vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrdiv4 tap2 tap1 vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrdiv5 tap3 tap2 vss sky130_fd_pr__res_high_po_2p85 l=2.3
xrdiv6 vdd tap3 vss sky130_fd_pr__res_high_po_2p85 l=2.3
* decouple the taps from the tank's second harmonic
xctap1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xctap2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xctap3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* tune with the varactor slices
* Each slice is 150 units of 1 x 0.25 um (1.2 to 3 fF each, Q 7 to 17 at 3.2 GHz in the PDK model)
* behind a 1.2 pF MIM, and the three overlap to hold Kvco within the window. The varactor's C-V
* moves by about 0.2 V between the ss and ff corners, so the tails of the gain curve set the reach.
* The 1.2 pF coupling (0.77 pF in the first cut) keeps the local gain at 195 MHz/V or more within
* 56 MHz of mid-rail at every corner and both temperature ends, and costs about 12% of the swing.
* The short gate keeps the n-well resistance, and with it the tank loss, down. The 3.0 kohm feeds
* let each slice's plate follow its tap within about 4 ns, so the lag at 2.2 MHz stays under
* 2 degrees.
xcv1p outp v1p sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xcv1n outn v1n sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xvar1p v1p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xvar1n v1n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xrv1p v1p tap1 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xrv1n v1n tap1 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xcv2p outp v2p sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xcv2n outn v2n sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xvar2p v2p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xvar2n v2n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xrv2p v2p tap2 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xrv2n v2n tap2 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xcv3p outp v3p sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xcv3n outn v3n sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
xvar3p v3p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xvar3n v3n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=150
xrv3p v3p tap3 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xrv3n v3n tap3 vss sky130_fd_pr__res_high_po_1p41 l=11.8
* 30 um of met2 from coupling MIM to varactor row at 0.1 fF/um
cwv1p v1p vss 3f
cwv1n v1n vss 3f
cwv2p v2p vss 3f
cwv2n v2n vss 3f
cwv3p v3p vss 3f
cwv3n v3n vss 3f
* 200 um of met2 along the varactor rows at 0.1 fF/um
cwvctrl vctrl vss 20f
* tie vctrl to the substrate junction
* In the analog top vctrl has no DC path (pump output and filter capacitors), so the varactors'
* internal well nodes leave the operating-point matrix singular and Newton drives the varactor's
* charge expression past cosh's range. This 1 x 1 um tap diode, reverse biased, gives the node a
* junction conductance of about 1 pS and draws about 1 pA, which the loop does not see.
xdvctrl vss vctrl sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

* drive each switch gate with the inverse of its bit
xinv0p sw0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n sw0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p sw1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n sw1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p sw2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n sw2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3p sw3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n sw3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch the MIM bank
* A 0.8% step needs 1.6% of 1.24 pF, 20 fF differential, so the LSB is 40 fF a side in series through
* its switch. Switch widths scale with the bit (5 um for the LSB, 100 ohm, Q about 25). A bit at 1
* turns its switch off and lifts both plates to vdd through 60 kohm, which keeps the junctions reversed.
xcb0p outp s0p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcb0n outn s0n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xsw0 s0p sw0 s0n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb0p s0p b0 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xrb0n s0n b0 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xcb1p outp s1p sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcb1n outn s1n sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xsw1 s1p sw1 s1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrb1p s1p b1 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xrb1n s1n b1 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xcb2p outp s2p sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xcb2n outn s2n sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xsw2 s2p sw2 s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb2p s2p b2 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xrb2n s2n b2 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xcb3p outp s3p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3n outn s3n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xsw3 s3p sw3 s3n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrb3p s3p b3 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
xrb3n s3n b3 vss sky130_fd_pr__res_high_po w=0.35 l=52.89
* 20 to 40 um of met2 from MIM to switch at 0.1 fF/um
cws0p s0p vss 2f
cws0n s0n vss 2f
cws1p s1p vss 2f
cws1n s1n vss 2f
cws2p s2p vss 3f
cws2n s2n vss 3f
cws3p s3p vss 4f
cws3n s3n vss 4f

.ends vco
