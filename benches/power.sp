Gopril power, active and in standby
.include "@HEADER@"
.include "@NETLIST@"

* Analog top with each block on a supply pin of its own
@TOP@

* Supplies
* The top's vdd pin keeps a source of its own, so that a block left on it shows as unmetered power.
vdd vdd 0 {vdd}
@SUPPLIES@

* Reference through 50 ohm with 100 ps edges
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsrc ref_in 50
* pad and ESD estimate
cpad ref_in 0 300f

* Band 7 lies nearest 3.2 GHz at mid-rail at tt
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0

* Enables: bias always on, the rest switched by the standby runs below
vbias en_bias 0 {vdd}
vosc en_osc 0 {vdd}
vdiv en_div 0 {vdd}
vcp en_cp 0 {vdd}
vpreset preset 0 0

* Analog top and its loads
@INSTANCE@
* clk_phy drives 50 fF at the PHY
cphy clk_phy 0 50f

* Start kick, zero after 300 ps
ikick outn outp pulse(0 5m 100p 20p 20p 100p 1)

* Filter at mid-rail
.ic v(vctrl)={vdd/2} v(vfilt)={vdd/2} v(xana.vtune)={vdd/2}
.nodeset v(outp)={vdd} v(outn)={vdd} v(vctrl)={vdd/2}

.options method=trap

.control
set num_threads=1

* Active, every block running near 3.2 GHz
* 50 points a tank cycle, the loop's own step. The average spans one reference period from 20 ns,
* with one reference edge and one fb edge in it.
save @SAVES@ v(vdd) outp outn
tran 6.25p 30n 0 6.25p
meas tran vsupply avg v(vdd) from=20n to=30n
echo supply_v = $&vsupply
set vddx = $&vsupply
@ACTIVE@
let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=1 td=20n
meas tran tlast when vd=0 rise=25 td=20n
let fosc_ghz = 24/(tlast - tfirst)*1e-9
echo fosc_ghz = $&fosc_ghz

* Standby: oscillator, dividers and pump off, preset on, bias on
* Reset first, because an operating point that starts from the active run's last state keeps part
* of it and read 0.440 mW against 0.417 mW from the DC solution at tt.
reset
alter vosc dc = 0
alter vdiv dc = 0
alter vcp dc = 0
alter vpreset dc = $vddx
destroy all
save @SAVES@
tran 50p 30n 0 50p
@STANDBY@
.endc
.end
