* TSPC divide-by-2

.subckt tspc_div2 vdd vss clk en q

* invert enable
* least size, static
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size, static
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate the clock
* With en low the gated clock ck stays low and every stage below holds a static level.
* 8 um, so clkb rises early and ck's low phase, which holds both precharges, gains time
XMgp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* static enable input, small
XMgp2 clkb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, twice the inverter's NMOS
XMgn1 clkb clk gmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
* stack of two, twice the inverter's NMOS
XMgn2 gmid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
* drives about 30 fF of clock gates and wiring with sharp edges
XMcp ck clkb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* three quarters of the PMOS, so ck falls early for the same reason
XMcn ck clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* sample the fed-back output
* stacked PMOS, three times the NMOS, must finish within the low phase at ss and -40 C
XMp1 a1 c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* same as the stacked partner
XMp2 a ck a1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* single NMOS, a third of the PMOS stack, as a has most of a clock period to fall
XMn1 a c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and evaluate
* precharge needs only the low phase, and 3 um lets the drawn b node finish it at ss and -40 C
XMp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* discharge of b sets the maximum frequency
* At 3 um b falls before the next stage's pull-down has dragged c low, which at ss and 125 C it did not at 2 um.
XMn2 b a b1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* same as the stacked partner
XMn3 b1 ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37

* hold the divided state
* twice the NMOS, speeds the late rising edge of c
XMp4 c b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
* stacked, kept at 2 um, because a stronger pull-down drags c lower before b has fallen
XMn4 c ck c1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87
* same as the stacked partner
XMn5 c1 b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87

* park the latch when disabled
* With the gated clock low, c would float. This pull-down parks it at 0, which every other node agrees with, so nothing fights.
* least size, acts only when disabled
XMpark c enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* resample on the falling clock
* c rises two stages after the clock edge but falls one stage after it. Resampling c on the falling clock gives both edges of q one P and one N delay, so the duty cycle holds over temperature.
* 3 to 1, so ckn rises about as late as the pull-up stack turns on
XMkp ckn ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* small, ckn falls during the hold phase where its timing does not matter
XMkn ckn ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked PMOS, 8 um each, must pull qx up within the low phase at ss and -40 C
XMrp1 r1 c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* same as the stacked partner
XMrp2 qx ck r1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* sized with the output inverter for 49 % duty cycle at tt
XMrn2 qx ckn r2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37
* same as the stacked partner
XMrn1 r2 c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.6525 pd=3.58 ps=5.37

* drive q
* drives clk_phy (50 fF) and the next divider
XMqp q qx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
* ratio set with the resampling stage for 49 % duty cycle at tt
* 2.5 um, not 3, because the drawn qx and q wiring delays the rising edge of q and took about 2 % off the duty cycle.
XMqn q qx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=2 ad=0.3625 as=0.5438 pd=3.08 ps=4.62

.ends tspc_div2
