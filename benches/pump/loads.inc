* Pump bench, loads of the spare mirrors

* Load the spare mirrors as the static pumps and the stopped oscillator do
* pbd then carries the same gates and drain voltages as with every block in place. Each static
* pump's ib gets that pump's own 20 uA diode, vb the oscillator's diode, and the buffer's ib sits
* at vdd, where its en low leaves it.
xdu ibu ibu 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpv vbo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb vdd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdv vbo vbo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
