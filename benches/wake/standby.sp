Gopril wake's standby state before the release
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* Supply and stored band
vdd vdd 0 {vdd}
vbias en_bias 0 {vdd}
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@

* Reference held low through 50 ohm
vref refsrc 0 0
rref refsrc ref_in 50
cpad ref_in 0 300f

* Enables as in the oscillator wait
* en_osc rises after the standby operating point, and the tank is not kicked, so that it stays
* at rest while the pump's sources and loops settle.
vosc en_osc_d 0 pwl(0 0 1n 0 1.1n {vdd})
rosc en_osc_d en_osc 200
vdiv en_div_d 0 0
rdiv en_div_d en_div 200
vcp en_cp_d 0 0
rcp en_cp_d en_cp 200
vpre preset_d 0 {vdd}
rpre preset_d preset 200

* Analog top and its loads
xana vdd 0 ref_in clk_phy fb b0 b1 b2 b3 en_bias en_osc en_div en_cp preset pwin vctrl vfilt outp outn gopril_analog
cphy clk_phy 0 50f
cpw pwin 0 10f

* Start the operating point's search near mid-rail, because from far off it overflows the varactor model
.nodeset v(outp)={vdd} v(outn)={vdd} v(vctrl)={vdd/2} v(vfilt)={vdd/2} v(xana.vtune)={vdd/2}

.options method=trap klu

.control
set num_threads=1
set filetype=binary
* Keep the last 10 ns of a 1 us run, long past the sources' settling
tran 1n 1u 0.99u 10n
write @RAW@
.endc
.end
