* CML to CMOS clock buffer

.subckt cml2cmos vdd vss inp inn en ib out

* sink ib
* same L as the tail, 20 uA at about 0.9 V
XMdio ib ib dsw vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* With en low this switch and the tail's switch open, so ib rises to vdd and no branch carries current.
* wide so that its drop is a few mV
XMdsw dsw en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

* mirror the tail current
* 25 times the diode, 0.5 mA
* The 20 uA of ib charges this gate at start-up, so its area is kept small (L = 0.3) to start within a few ns.
XMtail tail ib tsw vss sky130_fd_pr__nfet_01v8 l=0.3 w=30 nf=6 ad=3.48 as=2.61 pd=28.64 ps=21.48
* wide so that the tail keeps its headroom
XMtsw tsw en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=24 ps=30

* bias the pair's gates near 1.45 V
* The pair needs about 1 V of gate-source voltage at ss and -40 C, and this level leaves the tail about 0.4 V.
* 26 kohm over 103 kohm, 14 uA
XRbtop vdd vbg vss sky130_fd_pr__res_high_po w=0.35 l=27 mult=1
* lower leg of the divider
XRbbot vbg bsw vss sky130_fd_pr__res_high_po w=0.35 l=110 mult=1
* least size, opens the divider when off
XMbsw bsw en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 38 kohm, corner near 200 MHz with the gate and coupling caps
XRbp vbg gp vss sky130_fd_pr__res_high_po w=0.35 l=40 mult=1
* matches the other side
XRbn vbg gn vss sky130_fd_pr__res_high_po w=0.35 l=40 mult=1

* couple the tank to the pair
* The series MIM and the gate form a divider that passes about 70 % of the tank swing and shows the tank about 4 fF a side.
* 14 fF against about 5 fF of gate
XCinp inp gp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1
* matches the other side
XCinn inn gn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1

* switch the tail current
* W = 4 switches 0.5 mA fully with about 0.5 V per gate
XMinp dn gp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
* matches the other side
XMinn dp gn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
* 1.7 kohm at the kit's 0.69 um width, 0.85 V of swing at 0.5 mA, so the larger first inverter still sees about 0.5 V at 4 GHz at ss and -40 C
XRlp vdd dp vss sky130_fd_pr__res_high_po w=0.69 l=2.6 mult=1
* matches the other side
XRln vdd dn vss sky130_fd_pr__res_high_po w=0.69 l=2.6 mult=1

* couple one output to the inverter
* 100 fF, about twice the first inverter's gate and wiring, so that about 80 % of the swing reaches x0
XCout dp x0 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=8.45 mult=1
* about the load of the coupling path, keeps the two outputs balanced
XCdum dn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* self-bias the first inverter
* 38 kohm holds the input at the trip point without loading the 3 GHz swing
XRfb x1 x0 vss sky130_fd_pr__res_high_po w=0.35 l=40 mult=1
* 3 to 1 like the next stage, so the self-biased level sits at that stage's trip point
XMsbp x1 x0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.045 pd=19.74 ps=23.03
* sized with the drawn wiring of about 9 fF at x0 and 7 fF at x1, so the extracted chain still gains at 4 GHz at ss and -40 C
XMsbn x1 x0 sfoot vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=4 ad=1.0875 as=0.87 pd=8.95 ps=7.16
* With en low the footer opens and the pull-up holds the input high, so no current flows through the inverter or its resistor.
* three times the pull-down, so it barely moves the trip point
XMsbf sfoot en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.045 pd=19.74 ps=23.03
* least size, static
XMsbu x0 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the output
* Both stages are sized for the drawn first divider, whose clock gate loads out more than the schematic's.
* 3 to 1 keeps the duty cycle near 50 % at the slow corner, and 9 um drives the wider output stage
XMd1p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 3 to 1 like the first stage, and half its size so that it loads x1 lightly
XMd1n x2 x1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* 6.75 um charges the extracted clock gate and its wiring within the high half period at ss
* 2.25 to 1 rather than 3 to 1. The weaker pull-up loads x2 lightly and keeps clk high for a little under half the period, which the first divider needs at ss and -40 C.
XMd2p out x2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6.75 nf=3 ad=1.305 as=1.305 pd=10.16 ps=10.16
* 3 um already pulls the drawn clock gate down fast, so only the pull-up grows
XMd2n out x2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37

.ends cml2cmos
