* Static divide-by-8

.subckt div8 vdd vss clk en fb

* invert enable
* least size, static
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size, static
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate the clock
* 1 to 1 in a NAND, balanced edges at 0.8 GHz
XMgp1 ck0b clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* static enable input, small
XMgp2 ck0b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked, same as the PMOS
XMgn1 ck0b clk gmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked, same as the PMOS
XMgn2 gmid en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the first stage's clock gates
XMcp ck0 ck0b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
* half the PMOS
XMcn ck0 ck0b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sample sf1 while ck0 is low
* The master samples sf, the output of the slave's feedback inverter, which gives the inversion that makes the stage toggle.
* TG at twice least width
XMm1tn m1 ck0b sf1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMm1tp m1 ck0 sf1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 to 1 inverter, drives the slave TG
XMm1ip mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 to 1 inverter, drives the slave TG
XMm1in mb1 m1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper
XMm1fp mf1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper
XMm1fn mf1 mb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm1kn m1 ck0 mf1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm1kp m1 ck0b mf1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the master while ck0 is high
* TG at twice least width
XMs1tn s1 ck0 mb1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMs1tp s1 ck0b mb1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the next stage's clock
XMs1ip sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the next stage's clock
XMs1in sb1 s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the master TG as well as the keeper
XMs1fp sf1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the master TG as well as the keeper
XMs1fn sf1 sb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper gate
XMs1kn s1 ck0b sf1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMs1kp s1 ck0 sf1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert the second stage clock
* 2 to 1, drives the stage's TG gates
XMc2p ck1b sb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 to 1, drives the stage's TG gates
XMc2n ck1b sb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample sf2 while sb1 is low
* TG at twice least width
XMm2tn m2 ck1b sf2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMm2tp m2 sb1 sf2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 to 1 inverter, drives the slave TG
XMm2ip mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 to 1 inverter, drives the slave TG
XMm2in mb2 m2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper
XMm2fp mf2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper
XMm2fn mf2 mb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm2kn m2 sb1 mf2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm2kp m2 ck1b mf2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the master while sb1 is high
* TG at twice least width
XMs2tn s2 sb1 mb2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMs2tp s2 ck1b mb2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the next stage's clock
XMs2ip sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the next stage's clock
XMs2in sb2 s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the master TG as well as the keeper
XMs2fp sf2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the master TG as well as the keeper
XMs2fn sf2 sb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper gate
XMs2kn s2 ck1b sf2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMs2kp s2 sb1 sf2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert the third stage clock
* 2 to 1, drives the stage's TG gates
XMc3p ck2b sb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 to 1, drives the stage's TG gates
XMc3n ck2b sb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample sf3 while sb2 is low
* TG at twice least width
XMm3tn m3 ck2b sf3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMm3tp m3 sb2 sf3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 to 1 inverter, drives the slave TG
XMm3ip mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 to 1 inverter, drives the slave TG
XMm3in mb3 m3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper
XMm3fp mf3 mb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper
XMm3fn mf3 mb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm3kn m3 sb2 mf3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMm3kp m3 ck2b mf3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the master while sb2 is high
* TG at twice least width
XMs3tn s3 sb2 mb3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TG at twice least width
XMs3tp s3 ck2b mb3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the next stage's clock
XMs3ip sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the next stage's clock
XMs3in sb3 s3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the master TG as well as the keeper
XMs3fp sf3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the master TG as well as the keeper
XMs3fn sf3 sb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* least size keeper gate
XMs3kn s3 ck2b sf3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* least size keeper gate
XMs3kp s3 sb2 sf3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset the count to 4 while disabled
* With en low ck0 stays low, so stage 1's slave and the masters of stages 2 and 3 hold. Each
* pull device below overrides one holding latch through its least-size keeper, and the stage
* after it is transparent, so the count settles to 4 (fb high) from any state. The first fb rise
* then comes on the 8th rising edge of clk after en rises, about 10 ns later, so a release just
* after a reference edge brings fb back close to the next one.
* beats the keeper TG's NMOS and PMOS in parallel from sf1
XMrs1 s1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* beats the keeper's least-size NMOS through its TG
XMrm2 m2 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* beats the keeper's least-size PMOS through its TG
XMrm3 m3 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive fb
* Three stages, tapered by about 2.5, give fb edges of about 35 ps into the 25 fF of wire and
* PFD input. A single inverter on sb3 gave 190 ps from 10 to 90% with a long tail, and the
* receivers' delay moved with it.
XMfb1p fa sb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfb1n fa sb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfb2p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMfb2n fbb fa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb3p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMfb3n fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* add output wire load
* 50 um of met2 to the PFD at 0.1 fF/um
Cwfb fb vss 5f

.ends div8
