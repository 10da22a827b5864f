Gopril model bias start
.include "@HEADER@"
.include "@NETLIST@"

.options method=trap xmu=0.4

* supply settled, en from the logic at 0.5 us, 100 ps edge through 200 ohm
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.5001u {vdd})
ren en_src en 200
xbias vdd 0 en cp buf vb bias

* output wire loads, as in the bias bench
cwcp cp 0 40f
cwbuf buf 0 30f
cwvb vb 0 30f

* consumer diodes behind current probes
vpcp cp dcp 0
vpbuf buf dbuf 0
vpvb vb dvb 0
xdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvb dvb dvb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 1n 2.5u 0 2n
let last = length(time) - 1
let fcp = i(vpcp)[last]
let fbuf = i(vpbuf)[last]
let fvb = i(vpvb)[last]
* A bias that never starts gives no final current, and the run fails on the check below.
let live = (abs(fcp) gt 1u)*(abs(fbuf) gt 1u)*(abs(fvb) gt 1u)
let bad = (abs(i(vpcp)/fcp - 1) gt 0.02) or (abs(i(vpbuf)/fbuf - 1) gt 0.02) or (abs(i(vpvb)/fvb - 1) gt 0.02)
let tlast = vecmax(time * bad) - 0.5u
let start_us = live*tlast*1e6 + (1 - live)*1000
echo start_us = $&start_us
.endc

.end
