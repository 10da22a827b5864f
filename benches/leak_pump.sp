Idle pump's current and the ripple's path to its node
.include "@HEADER@"
.include "@NETLIST@"
.param offset=0

.options rshunt=1e12 klu

* supplies
vsupc vddc 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* Stands in for the bias block's PMOS mirror drain, 20 uA into the pump's ib.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp ibcp mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle pump
* The detector's outputs at rest, each through its driver's 1 kohm: up and dn low. The pump's two
* outputs are probed, so that only its own current is counted.
vup upd 0 0
rup upd up 1k
vupb upbd 0 {vdd}
rupb upbd upb 1k
vdn dnd 0 0
rdn dnd dn 1k
vdnb dnbd 0 {vdd}
rdnb dnbd dnb 1k
ven en 0 {vdd}
vpre preset 0 0
xcp vddc 0 up upb dn dnb en en preset ibcp pctrl pfilt cp
vpc vctrl pctrl dc 0
vpf vfilt pfilt dc 0
* routing from the detector, 6 fF each as in the analog top
cwup up 0 6f
cwupb upb 0 6f
cwdn dn 0 6f
cwdnb dnb 0 6f

* filter, with the varactor row driven
* The row carries the tank's second harmonic, and vctrl follows it through R3 and the filter. The
* oscillator's run measures the row's ripple, and this run the transfer from the row to vctrl.
xlpf vctrl vfilt vtune 0 lpf
vrow vtune 0 dc {vdd/2+offset} ac 1
* control line from pump and filter to the varactors, 200 um of met2
cwctrl vctrl 0 20f

* hold the control node and the filter's node as in the oscillator's run
vhold hold 0 dc {vdd/2+offset}
rhold hold vctrl 1k
vholdf vfilt 0 dc {vdd/2+offset}

.control
set num_threads=1

* solve each point of the window
* Each point's transfer is taken at twice the tank frequency that the oscillator's run measured there.
foreach offset 0 -0.45 0.45
  set label = mid
  set frequency = @F_MID@
  if $offset < 0
    set label = low
    set frequency = @F_LOW@
  end
  if $offset > 0
    set label = high
    set frequency = @F_HIGH@
  end
  alterparam offset = $offset
  reset
  op
  let ipump = (i(vpc) + i(vpf))*1e9
  echo pump_leak_{$label}_na = $&ipump
  ac lin 1 $frequency $frequency
  let gain = mag(v(vctrl))
  echo ripple_gain_{$label} = $&gain
  destroy all
end
.endc

.end
