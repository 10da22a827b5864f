Gopril wake's first cycles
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

* Reference through 50 ohm with 100 ps edges
vref refsrc 0 pulse(0 {vdd} @TREF@ 100p 100p 4.9n 10n)
rref refsrc ref_in 50
* pad and ESD estimate
cpad ref_in 0 300f

* Enables from the logic's flip-flops, 100 ps edges through 200 ohm
* en_osc is high from the start and the tank is kicked, in place of the 32-cycle wait.
vosc en_osc_d 0 {vdd}
rosc en_osc_d en_osc 200
vdiv en_div_d 0 pwl(0 0 @TDIV@ 0 @TDIV_END@ {vdd})
rdiv en_div_d en_div 200
vcp en_cp_d 0 pwl(0 0 @TCP@ 0 @TCP_END@ {vdd})
rcp en_cp_d en_cp 200
vpre preset_d 0 pwl(0 {vdd} @TCP@ {vdd} @TCP_END@ 0)
rpre preset_d preset 200

* Analog top and its loads
xana vdd 0 ref_in clk_phy fb b0 b1 b2 b3 en_bias en_osc en_div en_cp preset pwin vctrl vfilt outp outn gopril_analog
* clk_phy drives 50 fF at the PHY
cphy clk_phy 0 50f
* pwin drives one flip-flop of the logic and 100 um of wire
cpw pwin 0 10f

* Start kick, zero after 300 ps
ikick outn outp pulse(0 5m 100p 20p 20p 100p 1)
* Start the operating point's search near mid-rail, because from far off it overflows the varactor model
.nodeset v(outp)={vdd} v(outn)={vdd} v(vctrl)={vdd/2} v(vfilt)={vdd/2} v(xana.vtune)={vdd/2}
* Start every other node at its settled standby value
* With the pump's sources running before en_cp, Newton alone misses this operating point and gmin
* stepping overflows the varactor model's cosh.
@NODESET@

* KLU only speeds the solve, with results equal to the default solver
.options method=trap klu

.control
set num_threads=1
set filetype=binary
save v(ref_in) v(fb) v(vctrl) v(vfilt) v(xana.vtune) v(xana.up) v(xana.dn)
save v(en_div) v(en_cp) v(preset)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@
.endc
.end
