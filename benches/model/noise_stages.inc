* Edge stage copies for their trip points and noise
* Every copy has its own input source and is loaded by a copy of the stage that follows it.
vin1 in1 0 dc {vdd/2} ac 1
xs1p o1 in1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs1n o1 in1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1p l1 o1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xl1n l1 o1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin2 in2 0 dc {vdd/2} ac 1
xs2p o2 in2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs2n o2 in2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2p l2 o2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xl2n l2 o2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
vin3 in3 0 dc {vdd/2} ac 1
xs3p o3 in3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xs3n o3 in3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
co3 o3 0 20f
* the detector's fb receiver as the load
xl3n l3 o3 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xl3p l3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* both receivers of a second detector, each input at its own source
vin4 in4s 0 dc {vdd/2} ac 1
rin4 in4s in4 50
cin4 in4 0 300f
vin5 in5 0 dc {vdd/2} ac 1
xrx vdd 0 in4 in5 vdd rup rupb rdn rdnb rpwin pfd
