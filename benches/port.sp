* Oscillator control port and varactor transfer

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

* band 7 and enable
* The port and the varactor feeds do not see the bank, so one band serves every corner.
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0
ven en 0 {vdd}

* control pin, driven straight so that its current is the port's
vtune ctrl 0 dc {vdd/2} ac 1

* oscillator and its buffer
xvco vdd 0 ctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

.control
set num_threads=1

* window from the supply
* Read from the source, so that no operating point is solved for it.
let vddv = @vcore[dc]
set vddx = "$&vddv"
set worstlag = 0
set gainatlag = 1
set worstgain = 1
set portmax = 0
set index = 0

* sweep the window in 0.15 V steps
* Each point is a fresh plot, so the worst figures are carried in shell variables.
foreach offset -0.45 -0.3 -0.15 0 0.15 0.3 0.45
  let vpoint = $vddx/2 + $offset
  set vset = "$&vpoint"
  alter vtune dc = $vset
  echo running port at $vset V
  ac dec 20 100k 100meg

  * port capacitance at 2 MHz
  let yport = -i(vtune)
  let cport = imag(yport)/(2*pi*frequency)
  meas ac cpf find cport at=2e6
  let pf = cpf*1e12
  echo port_pf_$index = $&pf

  * transfer to each slice at 2.2 MHz
  let across1 = (v(ctrl) - v(xvco.v1p))/v(ctrl)
  let across2 = (v(ctrl) - v(xvco.v2p))/v(ctrl)
  let across3 = (v(ctrl) - v(xvco.v3p))/v(ctrl)
  let lag1 = -180/pi*cph(across1)
  let lag2 = -180/pi*cph(across2)
  let lag3 = -180/pi*cph(across3)
  let mag1 = mag(across1)
  let mag2 = mag(across2)
  let mag3 = mag(across3)
  meas ac l1 find lag1 at=2.2e6
  meas ac l2 find lag2 at=2.2e6
  meas ac l3 find lag3 at=2.2e6
  meas ac g1 find mag1 at=2.2e6
  meas ac g2 find mag2 at=2.2e6
  meas ac g3 find mag3 at=2.2e6
  meas ac h1 find mag1 at=99e6
  meas ac h2 find mag2 at=99e6
  meas ac h3 find mag3 at=99e6
  echo lag_deg_{$index}_1 = $&l1
  echo lag_deg_{$index}_2 = $&l2
  echo lag_deg_{$index}_3 = $&l3
  echo gain_{$index}_1 = $&g1
  echo gain_{$index}_2 = $&g2
  echo gain_{$index}_3 = $&g3
  echo gain_100mhz_{$index}_1 = $&h1
  echo gain_100mhz_{$index}_2 = $&h2
  echo gain_100mhz_{$index}_3 = $&h3

  * keep the worst
  if pf > $portmax
    set portmax = "$&pf"
  end
  if $offset eq 0
    set portmid = "$&pf"
  end
  if l1 > $worstlag
    set worstlag = "$&l1"
    set gainatlag = "$&g1"
  end
  if l2 > $worstlag
    set worstlag = "$&l2"
    set gainatlag = "$&g2"
  end
  if l3 > $worstlag
    set worstlag = "$&l3"
    set gainatlag = "$&g3"
  end
  let gmin = min(g1, min(g2, g3))
  if gmin < $worstgain
    set worstgain = "$&gmin"
  end
  let next = $index + 1
  set index = "$&next"
end

echo port_pf = $portmax
echo port_mid_pf = $portmid
echo varactor_lag_deg = $worstlag
echo varactor_gain = $gainatlag
echo varactor_gain_min = $worstgain
.endc

.end
