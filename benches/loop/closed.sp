Gopril closed loop from a phase step
.include "@HEADER@"
.include "@NETLIST@"
@TOPS@

* Supply, enables and band
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcp en_cp 0 {vdd}
vpreset preset 0 0
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@

* Reference through 50 ohm with 100 ps edges
vref refsrc 0 pulse(0 {vdd} @TREF@ 100p 100p 4.9n 10n)
rref refsrc ref_in 50
* pad and ESD estimate
cpad ref_in 0 300f

* Analog top and its loads
xana vdd 0 ref_in clk_phy fb b0 b1 b2 b3 en en en en_cp preset pwin vctrl vfilt outp outn @TOPCELL@
* clk_phy drives 50 fF at the PHY
cphy clk_phy 0 50f

@KICK@

* Filter preset at the lock point
@PRESETS@
* Start the detector idle and its fb side disarmed
* fb can sit high at the operating point, where the down latch holds either state. Left armed, it
* pumps down from the start until the first reference edge and drags vctrl far from the preset.
.ic v(xana.xpfd.ub)={vdd} v(xana.xpfd.db)={vdd} v(xana.xpfd.d3)=0 v(xana.xpfd.d5)={vdd}
@NODESET@

* KLU only speeds the solve, with results equal to the default solver
.options method=trap klu

.control
set num_threads=1
set filetype=binary
save v(ref_in) v(fb) v(outp) v(outn) v(vctrl) v(vfilt) v(pwin)
save v(xana.vtune) v(xana.xpfd.ckr) v(xana.xpfd.ckf)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@
rusage time
.endc
.end
