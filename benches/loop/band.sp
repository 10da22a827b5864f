Gopril band table
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* Supply, enables and band
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcp en_cp 0 0
vpreset preset 0 @PRESET@
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* Reference held low through its source resistance
vref refsrc 0 0
rref refsrc ref_in 50

* Analog top and its loads
xana vdd 0 ref_in clk_phy fb b0 b1 b2 b3 en en en en_cp preset pwin vctrl vfilt outp outn gopril_analog
* clk_phy drives 50 fF at the PHY
cphy clk_phy 0 50f

* Kick the tank and set the filter
.ic v(outp)=@KICKP@ v(outn)=@KICKN@ v(vctrl)=@VCTRL@ v(vfilt)=@VCTRL@
.options method=trap

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(vctrl)
@RUNS@
.endc
.end
