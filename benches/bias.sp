Bias start-up testbench

* Damp trap slightly (xmu below 0.5) because the plain rule rings point to point
* on the large pgate capacitance once the core has settled, about 1% in the probes.
.options method=trap xmu=0.4

* ramp case: supply from 0 to vdd in 100 ns, en tied to the supply
Vdda vdda 0 pwl(0 0 10n 0 110n {vdd})
Xbias_a vdda 0 vdda cp_a buf_a vb_a bias

* en case: supply settled, en low until 3 us, 100 ps edge from a 200 ohm driver
* The operating point with en low is the zero-current state (pgate at vdd, nbias
* and sense at vss), so the core starts from the state that the switches hold.
Vddb vddb 0 {vdd}
Ven en_src 0 pwl(0 0 3u 0 3.0001u {vdd})
Ren en_src en_b 200
Xbias_b vddb 0 en_b cp_b buf_b vb_b bias

* slow case: supply from 0 to vdd in 100 us, en tied to the supply
* A slow ramp walks the core through its low-current states, where a start-up
* that fights the core can hold it. The fast cases pass over these states.
Vddc vddc 0 pwl(0 0 100u {vdd})
Xbias_c vddc 0 vddc cp_c buf_c vb_c bias

* output wire loads
* ib_cp: 400 um of met2 to the pump at 0.1 fF/um
Cw_cp_a cp_a 0 40f
Cw_cp_b cp_b 0 40f
Cw_cp_c cp_c 0 40f
* ib_buf: 300 um of met2 to cml2cmos at 0.1 fF/um
Cw_buf_a buf_a 0 30f
Cw_buf_b buf_b 0 30f
Cw_buf_c buf_c 0 30f
* vb: 300 um of met2 to the oscillator at 0.1 fF/um
Cw_vb_a vb_a 0 30f
Cw_vb_b vb_b 0 30f
Cw_vb_c vb_c 0 30f

* consumer diodes behind current probes
* W/L 4 at 20 uA puts the node near mid-window, as in the consumers
Vp_cp_a cp_a dcp_a 0
Vp_buf_a buf_a dbuf_a 0
Vp_vb_a vb_a dvb_a 0
Vp_cp_b cp_b dcp_b 0
Vp_buf_b buf_b dbuf_b 0
Vp_vb_b vb_b dvb_b 0
Vp_cp_c cp_c dcp_c 0
Vp_buf_c buf_c dbuf_c 0
Vp_vb_c vb_c dvb_c 0
Xd_cp_a dcp_a dcp_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_buf_a dbuf_a dbuf_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_vb_a dvb_a dvb_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_cp_b dcp_b dcp_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_buf_b dbuf_b dbuf_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_vb_b dvb_b dvb_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_cp_c dcp_c dcp_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_buf_c dbuf_c dbuf_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_vb_c dvb_c dvb_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 1n 6u 0 2n

* take final values at the last sample
let last = length(time) - 1
let fa_cp = i(vp_cp_a)[last]
let fa_buf = i(vp_buf_a)[last]
let fa_vb = i(vp_vb_a)[last]
let fb_cp = i(vp_cp_b)[last]
let fb_buf = i(vp_buf_b)[last]
let fb_vb = i(vp_vb_b)[last]

* find the last sample outside 2% in each case
let bad_a = (abs(i(vp_cp_a)/fa_cp - 1) gt 0.02) or (abs(i(vp_buf_a)/fa_buf - 1) gt 0.02) or (abs(i(vp_vb_a)/fa_vb - 1) gt 0.02)
let bad_b = (abs(i(vp_cp_b)/fb_cp - 1) gt 0.02) or (abs(i(vp_buf_b)/fb_buf - 1) gt 0.02) or (abs(i(vp_vb_b)/fb_vb - 1) gt 0.02)
let ta = vecmax(time * bad_a) - 110n
let tb = vecmax(time * bad_b) - 3u
let ta = ta * (ta gt 0)
let tb = tb * (tb gt 0)

* A core stuck below 10 uA, or two cases that disagree by over 2%, read as a
* start of 99 us, so a false operating point cannot pass as a fast start.
let agree = (abs(fa_cp/fb_cp - 1) lt 0.02) and (abs(fa_buf/fb_buf - 1) lt 0.02) and (abs(fa_vb/fb_vb - 1) lt 0.02)
let ok_a = (fa_cp gt 10u) and (fa_buf gt 10u) and (fa_vb gt 10u) and agree
let ok_b = (fb_cp gt 10u) and (fb_buf gt 10u) and (fb_vb gt 10u) and agree
let start_ramp_us = ok_a * ta / 1u + (1 - ok_a) * 99
let start_en_us = ok_b * tb / 1u + (1 - ok_b) * 99
let start_us = start_ramp_us
if start_en_us > start_ramp_us
  let start_us = start_en_us
end

* report currents, power and leakage
* power_mw is all the block draws from vdd, the 60 uA sourced into the consumers included
let ib_cp_ua = fb_cp / 1u
let ib_buf_ua = fb_buf / 1u
let vb_ua = fb_vb / 1u
let power_mw = -i(vddb)[last] * v(vddb)[last] / 1m
let window = (time gt 2u) and (time lt 2.9u)
let off_na = vecmax((abs(i(vp_cp_b)) + abs(i(vp_buf_b)) + abs(i(vp_vb_b))) * window) / 1n
print start_ramp_us start_en_us start_us
print ib_cp_ua ib_buf_ua vb_ua power_mw off_na

* run the slow ramp against the en case's final currents
tran 10n 103u 0 50n
let bad_c = (abs(i(vp_cp_c)/tran1.fb_cp - 1) gt 0.02) or (abs(i(vp_buf_c)/tran1.fb_buf - 1) gt 0.02) or (abs(i(vp_vb_c)/tran1.fb_vb - 1) gt 0.02)
let tc = vecmax(time * bad_c) - 100u
let tc = tc * (tc gt 0)
let ok_c = tran1.ok_b and (vecmax(time * bad_c) lt 103u - 1n)
let start_slow_us = ok_c * tc / 1u + (1 - ok_c) * 99
print start_slow_us
.endc

.end
