Oscillator frequency against the control voltage
.include "@HEADER@"
.include "@NETLIST@"

.options method=trap

* supplies
vcore vdd 0 {vdd}
vbuf vddb 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* Stands in for the bias block's PMOS mirror drains, 20 uA each into vb and ib.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage through 100 ohm, so that the frequency is the static f(vctrl)
vtune tune 0 {vdd/2}
rtune tune vctrl 100

* band code and enable
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
ven en 0 {vdd}

* oscillator and its buffer
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

* start kick, 5 mA for 100 ps
ikick outn outp pulse(0 5m 0.2n 20p 20p 100p 1)

.control
set num_threads=1

* count 11 periods at 20.5 to 25 ns at each control voltage
foreach point @POINTS@
  reset
  alter vtune dc = $point
  tran 5p 25n 0 5p
  let vd = v(outp) - v(outn)
  meas tran tfirst when vd=0 rise=1 from=20.5n to=25n
  meas tran tlast when vd=0 rise=12 from=20.5n to=25n
  let fhz = 11/(tlast - tfirst)
  echo tuning_point $point $&fhz
end
.endc

.end
