* Pump bench, loads of the spare mirrors

* Load the spare mirrors as the static pumps and the stopped oscillator do
* pbd then carries the same gates and drain voltages as with every block in place. Each static
* pump's ib gets that pump's diode and the gates that it drives, with their drains held at vdd, vb
* gets the oscillator's diode, and the buffer's ib sits at vdd, where its en low leaves it. A bare
* diode on ib moved the first comparison at the window's low end by 9e-18 C (0.10 ps of offset) at
* ss and 125 C, where the diode with its gates reads the whole deck's charge within 1e-20 C.
.subckt pump_bias_load vdd vss ib
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb1 vdd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra5 vdd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmma5 vdd ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmba5 vdd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbo2 vdd ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends
xdu vdd 0 ibu pump_bias_load
xdn vdd 0 ibn pump_bias_load
xmpv vbo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb vdd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdv vbo vbo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
