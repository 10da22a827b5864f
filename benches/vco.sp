* Oscillator band table, gain, amplitude, power and start-up

.options method=trap

* supplies
* The core, the buffer and the bench mirror have their own sources, so the core's power is read alone.
vcore vdd 0 {vdd}
vbuf vddb 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* Stands in for the bias block's PMOS mirror drains, 20 uA each into vb and ib.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage
* Driven through 100 ohm, so that the table holds the static f(vctrl). Through the loop filter's
* 10 kohm the varactor wells take about 25 ns to settle after the start of oscillation.
vtune tune 0 {vdd/2}
rtune tune vctrl 100

* band code and enable
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 0
ven enr 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enr en 100

* oscillator and its buffer
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

* start kick
* Zero for the start-up run, which starts from en alone. ngspice is noiseless, so that run relies
* on the block's own 2 fF difference in wiring between outp and outn.
ikick outn outp pulse(0 0 2.2n 20p 20p 100p 1)

.control
set num_threads=1

* supply and window
* Read from the source, so that no operating point is solved for it.
let vddv = @vcore[dc]
let vlowv = vddv/2 - 0.45
let vmidv = vddv/2
let vhighv = vddv/2 + 0.45
set vddx = "$&vddv"
set vlow = "$&vlowv"
set vmid = "$&vmidv"
set vhigh = "$&vhighv"
echo vdd $vddx, window $vlow $vmid $vhigh

* start from en, band 7, mid-rail, no kick
* This run counts no frequency, so 50 points a cycle serve its start time, amplitude and power.
echo running start-up
tran 6.25p 100n 0 6.25p
let vd = v(outp) - v(outn)
meas tran afinal max vd from=85n to=100n
meas tran clkmin min v(clk) from=90n to=100n
meas tran clkmax max v(clk) from=90n to=100n
* A tank that never starts, or a buffer that never swings rail to rail, leaves an unreachable threshold
* so that the measure below fails and voids the run.
let swingok = (afinal gt 0.3)*(clkmin lt 0.1*$vddx)*(clkmax gt 0.9*$vddx)
let athr = swingok*0.9*afinal + (1 - swingok)*100
meas tran tstart when vd=athr rise=1
let start_ns = (tstart - 2.05e-9)*1e9
echo start_ns = $&start_ns
meas tran amin min vd from=85n to=100n
meas tran icore avg i(vcore) from=85n to=100n
let amplitude_v = (afinal - amin)/2
let power_mw = -icore*$vddx*1e3
echo amplitude_v = $&amplitude_v
echo power_mw = $&power_mw

* sweep the band table
* Every point starts from its own operating point with en high, so that the bias is settled, and a
* 5 mA, 100 ps kick at 0.2 ns starts the tank at its full amplitude within 2 ns. The frequency is
* counted over 2 periods from 3.5 ns between interpolated crossings, at 50 points a tank cycle.
* The run stops at 4.75 ns, which holds three periods after 3.5 ns down to 2.4 GHz. The amplitude
* then sags for some 40 ns, and the frequency drifts by up to 0.15 MHz/ns meanwhile, so a count at
* 20 ns reads up to 3.5 MHz higher at the window's top and up to 2 MHz lower at its foot and middle
* (tt at -40 C, ss at 125 C).
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let codev = $code
  let b0v = (codev - 2*floor(codev/2))*$vddx
  let b1v = (floor(codev/2) - 2*floor(codev/4))*$vddx
  let b2v = (floor(codev/4) - 2*floor(codev/8))*$vddx
  let b3v = floor(codev/8)*$vddx
  set b0s = "$&b0v"
  set b1s = "$&b1v"
  set b2s = "$&b2v"
  set b3s = "$&b3v"
  foreach point 0 1 2
    * Reset the circuit before each point, because an operating point that follows a transient
    * started from the last oscillating state and did not converge to the DC solution.
    reset
    alter @ven[pulse] = [ $vddx $vddx 2n 100p 100p 1 2 ]
    alter @ikick[pulse] = [ 0 5m 0.2n 20p 20p 100p 1 ]
    alter vb0 dc = $b0s
    alter vb1 dc = $b1s
    alter vb2 dc = $b2s
    alter vb3 dc = $b3s
    if $point eq 0
      set label = low
      alter vtune dc = $vlow
    end
    if $point eq 1
      set label = mid
      alter vtune dc = $vmid
    end
    if $point eq 2
      set label = high
      alter vtune dc = $vhigh
    end
    echo running band $code $label
    tran 6.25p 4.75n 0 6.25p
    let vd = v(outp) - v(outn)
    meas tran tfirst when vd=0 rise=1 from=3.5n to=4.75n
    meas tran tlast when vd=0 rise=3 from=3.5n to=4.75n
    let fghz = 2/(tlast - tfirst)*1e-9
    if $code < 10
      echo f_b0{$code}_{$label}_ghz = $&fghz
    else
      echo f_b{$code}_{$label}_ghz = $&fghz
    end
  end
end
.endc

.end
