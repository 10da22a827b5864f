* Gopril analog top with behavioural oscillator and dividers
* Same ports as gopril_analog; outp and outn carry the oscillator's phase
* (in cycles, on outp) instead of the tank voltage.
.subckt gopril_behav vdd vss ref_in clk_phy fb b0 b1 b2 b3 en_bias en_osc en_div en_cp preset pwin
+ vctrl vfilt outp outn fmid=3.2e9 kvco=220e6 vmid=0.9 sharp=30 rout=1k

* Bias
xbias vdd vss en_bias ib_cp ib_buf vb bias
* Loads for the unused bias outputs
rvb vb vss 50k
rib_buf ib_buf vss 50k

* Behavioural oscillator and dividers
xosc vtune outp osc_phase fmid={fmid} kvco={kvco} vmid={vmid}
xfb vdd vss outp fb div_phase n=32 sharp={sharp} rout={rout}
* clk_phy and outn are left idle, to keep the time step long
rphy clk_phy vss 1k
rn outn vss 1k

* Detector, pump and filter
xpfd vdd vss ref_in fb en_div up upb dn dnb pwin pfd
xcp vdd vss up upb dn dnb en_cp en_osc preset ib_cp vctrl vfilt cp
xlpf vctrl vfilt vtune vss lpf

* Wire loads as in gopril_analog
cw_ib_cp ib_cp vss 30f
cw_fb fb vss 15f
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_vctrl vctrl vss 20f
.ends
