* Gopril analog top
.subckt gopril_analog vdd vss ref_in clk_phy fb b0 b1 b2 b3 en_bias en_osc en_div en_cp preset pwin
+ vctrl vfilt outp outn

* Bias
xbias vdd vss en_bias ib_cp ib_buf vb bias

* Oscillator and buffer
xvco vdd vss vtune b0 b1 b2 b3 en_osc vb outp outn vco
xbuffer vdd vss outp outn en_osc ib_buf clk_osc cml2cmos

* Divider chain
xdiv2a vdd vss clk_osc en_div clk_phy tspc_div2
xdiv2b vdd vss clk_phy en_div clk_div4 tspc_div2
xdiv8 vdd vss clk_div4 en_div fb div8

* Detector, pump and filter
xpfd vdd vss ref_in fb en_div up upb dn dnb pwin pfd
xcp vdd vss up upb dn dnb en_cp en_osc preset ib_cp vctrl vfilt cp
xlpf vctrl vfilt vtune vss lpf

* Wire loads between blocks
* bias lines run 300 um of met2 across the macro at 0.1 fF/um
cw_ib_cp ib_cp vss 30f
cw_ib_buf ib_buf vss 30f
cw_vb vb vss 30f
* buffer to first divider, 40 um of met3 at 0.12 fF/um
cw_clk_osc clk_osc vss 5f
* first to second divide-by-2, 40 um
cw_clk_phy clk_phy vss 5f
* second divide-by-2 to div8, 60 um
cw_clk_div4 clk_div4 vss 7f
* div8 to the detector, 150 um
cw_fb fb vss 15f
* detector to pump, 50 um each
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
* control line from pump and filter to the varactors, 200 um of met2
cw_vctrl vctrl vss 20f
.ends
