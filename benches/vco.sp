* Oscillator band table, gain, amplitude, power and start-up

.param vdd=1.8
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
* Driven through 10 kohm, as the loop filter's resistor would.
vtune tune 0 {vdd/2}
rtune tune vctrl 10k

* band code and enable
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
ven enr 0 pulse(0 {vdd} 2n 100p 100p 1 2)
ren enr en 100

* oscillator and its buffer
xvco vdd 0 vctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* tspc_div2 clock input, about 6 fF
cclk clk 0 6f

* start kick
* Zero for the start-up run, which starts from en alone, and a 5 mA, 100 ps pulse in the table runs
* to save each run's start-up time. ngspice is noiseless, so the start-up run relies on the block's
* own 2 fF difference in wiring between outp and outn.
ikick outn outp pulse(0 0 2.2n 20p 20p 100p 1)

.control
set num_threads=1

* supply and window
op
let vddv = v(vdd)
let vlowv = vddv/2 - 0.45
let vmidv = vddv/2
let vhighv = vddv/2 + 0.45
set vddx = "$&vddv"
set vlow = "$&vlowv"
set vmid = "$&vmidv"
set vhigh = "$&vhighv"
echo vdd $vddx, window $vlow $vmid $vhigh

* start from en, band 7, mid-rail
echo running start-up
alter vb0 dc = $vddx
alter vb1 dc = $vddx
alter vb2 dc = $vddx
tran 3p 100n 0 3p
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

* sweep the band table
alter @ikick[pulse] = [ 0 5m 2.2n 20p 20p 100p 1 ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let codev = $code
  let b0v = (codev - 2*floor(codev/2))*$vddx
  let b1v = (floor(codev/2) - 2*floor(codev/4))*$vddx
  let b2v = (floor(codev/4) - 2*floor(codev/8))*$vddx
  let b3v = floor(codev/8)*$vddx
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  alter vb3 dc = $&b3v
  foreach point 0 1 2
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
    tran 3p 10n 0 3p
    let vd = v(outp) - v(outn)
    meas tran tfirst when vd=0 rise=1 td=5.5n
    meas tran tlast when vd=0 rise=12 td=5.5n
    let fghz = 11/(tlast - tfirst)*1e-9
    if $code < 10
      echo f_b0{$code}_{$label}_ghz = $&fghz
    else
      echo f_b{$code}_{$label}_ghz = $&fghz
    end
    if $code eq 7 and $point eq 1
      meas tran amax max vd from=6n to=10n
      meas tran amin min vd from=6n to=10n
      meas tran icore avg i(vcore) from=6n to=10n
      let amplitude_v = (amax - amin)/2
      let power_mw = -icore*$vddx*1e3
      echo amplitude_v = $&amplitude_v
      echo power_mw = $&power_mw
    end
  end
end
.endc

.end
