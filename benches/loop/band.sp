Gopril band table
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* Supply, enables and band
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcp en_cp 0 0
vpreset preset 0 @PRESET@
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@

* Reference held low through its source resistance
vref refsrc 0 0
rref refsrc ref_in 50

* Analog top and its loads
xana vdd 0 ref_in clk_phy fb b0 b1 b2 b3 en en en en_cp preset pwin vctrl vfilt outp outn gopril_analog
* clk_phy drives 50 fF at the PHY
cphy clk_phy 0 50f

* Start kick, zero after 300 ps
* A tank set by .ic upsets the operating point of the whole top, so a short
* current pulse starts it instead.
ikick outn outp pulse(0 5m 100p 20p 20p 100p 1)

* Filter preset
@PRESETS@
.nodeset v(outp)={vdd} v(outn)={vdd} v(vctrl)=@VCTRL@

* KLU only speeds the solve, with results equal to the default solver
.options method=trap klu

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(vctrl) v(vfilt) v(fb)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@
rusage time
.endc
.end
