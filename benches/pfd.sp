Detector with the loop's input edges, pump and filter
.include "@HEADER@"
.include "@NETLIST@"

.param vck={vdd} vic={vdd/2} per=5n e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0

* Supply
vsup vdd 0 dc {vdd}

* Drive the reference through 50 ohm and the pad
vref refsrc 0 dc 0 pulse(0 {vck} 2n 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50
* pad and ESD estimate
cpad ref_in 0 300f

* Drive fb through a copy of div8's output stage
* ek is the error of comparison k, positive when fb leads. Each sb3 fall starts 70 ps early for the
* stage's delay, which only places fb near its target, because every error is measured at the pins.
vfbs sb3 0 pwl(0 {vck}
+ {2n+0*per-e1-70p} {vck} {2n+0*per-e1-30p} 0 {2n+0*per+per/2} 0 {2n+0*per+per/2+40p} {vck}
+ {2n+1*per-e2-70p} {vck} {2n+1*per-e2-30p} 0 {2n+1*per+per/2} 0 {2n+1*per+per/2+40p} {vck}
+ {2n+2*per-e3-70p} {vck} {2n+2*per-e3-30p} 0 {2n+2*per+per/2} 0 {2n+2*per+per/2+40p} {vck}
+ {2n+3*per-e4-70p} {vck} {2n+3*per-e4-30p} 0 {2n+3*per+per/2} 0 {2n+3*per+per/2+40p} {vck}
+ {2n+4*per-e5-70p} {vck} {2n+4*per-e5-30p} 0 {2n+4*per+per/2} 0 {2n+4*per+per/2+40p} {vck}
+ {2n+5*per-e6-70p} {vck} {2n+5*per-e6-30p} 0 {2n+5*per+per/2} 0 {2n+5*per+per/2+40p} {vck}
+ {2n+6*per-e7-70p} {vck} {2n+6*per-e7-30p} 0 {2n+6*per+per/2} 0 {2n+6*per+per/2+40p} {vck}
+ {2n+7*per-e8-70p} {vck} {2n+7*per-e8-30p} 0 {2n+7*per+per/2} 0 {2n+7*per+per/2+40p} {vck}
+ {2n+8*per-e9-70p} {vck} {2n+8*per-e9-30p} 0 {2n+8*per+per/2} 0 {2n+8*per+per/2+40p} {vck}
+ {2n+9*per-e10-70p} {vck} {2n+9*per-e10-30p} 0 {2n+9*per+per/2} 0 {2n+9*per+per/2+40p} {vck}
+ {2n+10*per-e11-70p} {vck} {2n+10*per-e11-30p} 0 {2n+10*per+per/2} 0 {2n+10*per+per/2+40p} {vck}
+ {2n+11*per-e12-70p} {vck} {2n+11*per-e12-30p} 0 {2n+11*per+per/2} 0 {2n+11*per+per/2+40p} {vck}
+ {2n+12*per-e13-70p} {vck} {2n+12*per-e13-30p} 0 {2n+12*per+per/2} 0 {2n+12*per+per/2+40p} {vck}
+ {2n+13*per-e14-70p} {vck} {2n+13*per-e14-30p} 0 {2n+13*per+per/2} 0 {2n+13*per+per/2+40p} {vck})
xfb1p fa sb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb1n fa sb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2p fbb fa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfb2n fbb fa 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb3p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xfb3n fb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* div8's own 5 fF and 150 um of met2 to the detector at 0.1 fF/um
cfb fb 0 20f

* Bias mirror in place of the bias block
ibs pbd 0 dc 20u
xmpd pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm ib pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Detector, pump and filter
xpfd vdd 0 ref_in fb vdd up upb dn dnb pwin pfd
* routing from the detector to the pump, 6 fF each as in the analog top
cwup up 0 6f
cwupb upb 0 6f
cwdn dn 0 6f
cwdnb dnb 0 6f
* pwin drives one flip-flop of the logic and 100 um of wire
cpw pwin 0 10f
xcp vdd 0 up upb dn dnb vdd vdd 0 ib vcp vfilt cp
vmeas vcp vctrl dc 0
xlpf vctrl vfilt vtune 0 lpf
* oscillator control port, 1.6 pF at mid-rail
cvco vtune 0 1.6p
.ic v(vctrl)={vic} v(vfilt)={vic} v(vtune)={vic}
* Start both states idle, because a state left active from the operating point would pump for the
* first 2 ns and upset the pump's matching loop for tens of nanoseconds
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd}

* The static pumps that the gain is judged against are solved in a deck of their own, because in
* this one they doubled the time of every transient.

* Weigh charge under a chgtol of 1 fC
* The default of 10 fC lets the time step leave errors of a few tenths of a femtocoulomb in each
* comparison, a third of the charge of a 4 ps step, and bent the slope near zero by a fifth.
.options method=trap reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
set mid = @MID@

* Find the zero-charge error from two runs either side
* The third comparison is judged, after two with the same error. Comparisons are 5 ns apart.
let k = 0
foreach e 10e-12 -10e-12
  alterparam e1 = $e
  alterparam e2 = $e
  alterparam e3 = $e
  reset
  tran 10p 15n
  meas tran q integ i(vmeas) from=9.5n to=14.5n
  meas tran tr when v(ref_in)=$mid rise=1 td=11n
  meas tran tf when v(fb)=$mid rise=1 td=11n
  meas tran tu when v(up)=$mid rise=1 td=11n
  meas tran wu trig v(up) val=$mid rise=1 td=11n targ v(up) val=$mid fall=1 td=11n
  meas tran wd trig v(dn) val=$mid rise=1 td=11n targ v(dn) val=$mid fall=1 td=11n
  let pe = tr - tf
  echo "pin error $&pe s: charge $&q C"
  if k = 0
    set qlead = $&q
    set elead = $&pe
  else
    set qlag = $&q
    set elag = $&pe
    let delay = (tu - tr)*1e12
    set delay = $&delay
    let wu = wu*1e12
    set wu = $&wu
    let wd = wd*1e12
    set wd = $&wd
  end
  destroy all
  let k = 1
end
let slope = ($qlead - $qlag)/($elead - $elag)
let zero = $elag - $qlag/slope
let shift = ($elead + $elag)/2
set slope = $&slope

* Run once more at that zero and correct it from there
let ek = zero - shift
set ek = $&ek
alterparam e1 = $ek
alterparam e2 = $ek
alterparam e3 = $ek
reset
tran 10p 15n
meas tran q integ i(vmeas) from=9.5n to=14.5n
meas tran tr when v(ref_in)=$mid rise=1 td=11n
meas tran tf when v(fb)=$mid rise=1 td=11n
let pe = tr - tf
let zero = pe - q/$slope
set zero = $&zero
let shift = pe - $ek
set shift = $&shift
echo "pin error $&pe s: charge $&q C"
destroy all
let zero = $zero
let shift = $shift
let slope = $slope
let offset_ps = zero*1e12
let gain_ua = -slope*1e6
echo "offset_ps = $&offset_ps"
echo "delay_ps = $delay"
echo "up_width_ps = $wu"
echo "dn_width_ps = $wd"
echo "gain_ua = $&gain_ua"

* Step the error about the zero-charge point
* Two comparisons at the zero, then each step either way. Pin errors sit a fixed shift from the
* source's, taken from the two runs above.
let base = zero - shift
let ek = base + 0e-12
alterparam e1 = $&ek
let ek = base + 0e-12
alterparam e2 = $&ek
let ek = base + 0.5e-12
alterparam e3 = $&ek
let ek = base + -0.5e-12
alterparam e4 = $&ek
let ek = base + 1e-12
alterparam e5 = $&ek
let ek = base + -1e-12
alterparam e6 = $&ek
let ek = base + 2e-12
alterparam e7 = $&ek
let ek = base + -2e-12
alterparam e8 = $&ek
let ek = base + 4e-12
alterparam e9 = $&ek
let ek = base + -4e-12
alterparam e10 = $&ek
let ek = base + 8e-12
alterparam e11 = $&ek
let ek = base + -8e-12
alterparam e12 = $&ek
let ek = base + 16e-12
alterparam e13 = $&ek
let ek = base + -16e-12
alterparam e14 = $&ek
* Step at the loop's own 10 ns, because the pump started by en_osc still moves its output a few
* nanoseconds after a comparison, and at 5 ns each step's charge ran into the next one's window
alterparam per = 10n
reset
tran 10p 140n
compose grid values 0.5 1 2 4 8 16
let follows = vector(6)
let k = 0
while k < 6
  let from = (20*k + 19.5)*1e-9
  let to = from + 10e-9
  meas tran qp integ i(vmeas) from=$&from to=$&to
  let from = to
  let to = from + 10e-9
  meas tran qm integ i(vmeas) from=$&from to=$&to
  let gk = grid[k]
  echo "step +-$&gk ps about the zero: charge $&qp $&qm C"
  if (qp < 0) & (qm > 0)
    let follows[k] = 1
  end
  let k = k + 1
end

* Take the smallest step from which every larger step follows the error
* 32 stands for a dead zone wider than the largest step.
let dead = 32
let held = 1
let k = 5
while k >= 0
  if follows[k] = 0
    let held = 0
  end
  if held = 1
    let dead = grid[k]
  end
  let k = k - 1
end
echo "dead_zone_ps = $&dead"
destroy all

* Find where pwin rises each way
* Each run has two comparisons at the zero-charge point around steps of each sign, 3.5 ns apart,
* and pwin is sampled before the next comparison. The first run has six steps each way up to
* 700 ps. Two more runs divide the bracket where it rose into six, and test only its five inner
* points, because its upper end is known to be high.
alterparam per = 3.5n
set lo0 = 0
set lo1 = 0
set hi0 = 700e-12
set hi1 = 700e-12
set lowzero = 1
let run = 0
while run < 3
  set run = $&run
  let n = 6
  if $run > 0
    let n = 5
  end
  set n = $&n
  let w0 = $hi0 - $lo0
  let w1 = $hi1 - $lo1
  set w0 = $&w0
  set w1 = $&w1

  * place the comparisons
  let ek = base
  alterparam e1 = $&ek
  let slot = 2*$n + 2
  set slot = $&slot
  alterparam e$slot = $&ek
  let i = 1
  while i <= $n
    let slot = 1 + i
    set slot = $&slot
    let ek = base + $lo0 + $w0*i/6
    alterparam e$slot = $&ek
    let slot = 1 + $n + i
    set slot = $&slot
    let ek = base - $lo1 - $w1*i/6
    alterparam e$slot = $&ek
    let i = i + 1
  end
  reset
  * pwin is read as a level, which needs no more than the default chgtol
  option chgtol=1e-14
  let stop = 2e-9 + (2*$n + 2)*3.5e-9
  tran 20p $&stop

  * read pwin after each comparison
  set f0 = 0
  set f1 = 0
  let k = 1
  while k <= 2*$n + 2
    let at = 2e-9 + k*3.5e-9 - 0.3e-9
    meas tran pw find v(pwin) at=$&at
    if k = 1 | k = 2*$n + 2
      if pw > $mid
        set lowzero = 0
      end
    end
    if k > 1 & k <= $n + 1
      let i = k - 1
      if pw > $mid & $f0 = 0
        set f0 = $&i
      end
    end
    if k > $n + 1 & k <= 2*$n + 1
      let i = k - $n - 1
      if pw > $mid & $f1 = 0
        set f1 = $&i
      end
    end
    let k = k + 1
  end
  echo "pwin run $run: first high step $f0 (fb leading) and $f1 (fb lagging)"
  destroy all

  * narrow each bracket
  * With no inner point high, the rise lies above the last one.
  if $f0 = 0
    if $run = 0
      set lo0 = $hi0
    else
      let x = $lo0 + $w0*5/6
      set lo0 = $&x
    end
  else
    let x = $lo0 + $w0*$f0/6
    set hi0 = $&x
    let x = $lo0 + $w0*($f0 - 1)/6
    set lo0 = $&x
  end
  if $f1 = 0
    if $run = 0
      set lo1 = $hi1
    else
      let x = $lo1 + $w1*5/6
      set lo1 = $&x
    end
  else
    let x = $lo1 + $w1*$f1/6
    set hi1 = $&x
    let x = $lo1 + $w1*($f1 - 1)/6
    set lo1 = $&x
  end
  let run = $run + 1
end
let lead = ($lo0 + $hi0)/2*1e12
let lag = ($lo1 + $hi1)/2*1e12
echo "pwin low at the zero-charge point: $lowzero"
echo "pwin_lead_ps = $&lead"
echo "pwin_lag_ps = $&lag"
let low = lead
let high = lag
if lag < lead
  let low = lag
  let high = lead
end
echo "pwin_rise_min_ps = $&low"
echo "pwin_rise_max_ps = $&high"
.endc
.end
