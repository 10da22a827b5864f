* Pump bench, oscillator for the gain

* Supply and bias
* The oscillator's own mirror of the 20 uA bias
vsup vdd 0 dc {vdd}
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Oscillator in band 7
* Loaded by its buffer and tuned through 10 kohm as by the filter
vsupo vddo 0 dc {vdd}
xmpv vbo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb ibo pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtun tun 0 dc {vtune}
rtun tun vco_ctrl 10k
veno eno 0 dc {vdd}
xvco vddo 0 vco_ctrl vddo vddo vddo 0 eno vbo outp outn vco
xbuf vddo 0 outp outn eno ibo clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f
* Kick the tank so that each gain run skips the start-up
ikick outn outp dc 0 pulse(0 5m 2.2n 20p 20p 100p 1)
