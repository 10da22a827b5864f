Detector alone, pulse widths against phase error
* Run from a folder that holds corner.sp (the kit's models and vdd at one corner) and pfd.spice
.include corner.sp
.include pfd.spice
.param per=5n skew=40p e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0

* Supply
vsup vdd 0 dc {vdd}

* Drive both inputs through 50 ohm with real edges
* ek is the error of comparison k, positive when ref leads. skew moves fb so that ek = 0 is near zero
* error at the pins.
vref refsrc 0 pulse(0 {vdd} 2n 85p 85p {per/2-85p} {per})
rref refsrc ref_in 50
cpad ref_in 0 300f
vfbs fbsrc 0 pwl(0 0
+ {2n+0*per+e1+skew} 0 {2n+0*per+e1+skew+35p} {vdd} {2n+0*per+per/2} {vdd} {2n+0*per+per/2+35p} 0
+ {2n+1*per+e2+skew} 0 {2n+1*per+e2+skew+35p} {vdd} {2n+1*per+per/2} {vdd} {2n+1*per+per/2+35p} 0
+ {2n+2*per+e3+skew} 0 {2n+2*per+e3+skew+35p} {vdd} {2n+2*per+per/2} {vdd} {2n+2*per+per/2+35p} 0
+ {2n+3*per+e4+skew} 0 {2n+3*per+e4+skew+35p} {vdd} {2n+3*per+per/2} {vdd} {2n+3*per+per/2+35p} 0
+ {2n+4*per+e5+skew} 0 {2n+4*per+e5+skew+35p} {vdd} {2n+4*per+per/2} {vdd} {2n+4*per+per/2+35p} 0
+ {2n+5*per+e6+skew} 0 {2n+5*per+e6+skew+35p} {vdd} {2n+5*per+per/2} {vdd} {2n+5*per+per/2+35p} 0
+ {2n+6*per+e7+skew} 0 {2n+6*per+e7+skew+35p} {vdd} {2n+6*per+per/2} {vdd} {2n+6*per+per/2+35p} 0
+ {2n+7*per+e8+skew} 0 {2n+7*per+e8+skew+35p} {vdd} {2n+7*per+per/2} {vdd} {2n+7*per+per/2+35p} 0)
rfb fbsrc fb 50
cfb fb 0 20f

* Detector with routing and switch gates in place of the pump
xpfd vdd 0 ref_in fb vdd up upb dn dnb pwin pfd
cup up 0 25f
cupb upb 0 25f
cdn dn 0 25f
cdnb dnb 0 25f
cpw pwin 0 10f
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd}

.options method=trap reltol=1e-4

.control
set num_threads=1
op
let mid = v(vdd)/2
set mid = $&mid
destroy all

* Step the error from -10 to +10 ps after one comparison at zero
alterparam e1 = 0
alterparam e2 = -10e-12
alterparam e3 = -5e-12
alterparam e4 = -2e-12
alterparam e5 = 0
alterparam e6 = 2e-12
alterparam e7 = 5e-12
alterparam e8 = 10e-12
reset
tran 10p 42n

* Measure each comparison at the pins
let err = vector(7)
let dwp = vector(7)
let dwb = vector(7)
let k = 0
while k < 7
  let td = 2n + (k + 1)*5n - 1n
  meas tran tr when v(ref_in)=$mid rise=1 td=$&td
  meas tran tf when v(fb)=$mid rise=1 td=$&td
  meas tran wu trig v(up) val=$mid rise=1 td=$&td targ v(up) val=$mid fall=1 td=$&td
  meas tran wd trig v(dn) val=$mid rise=1 td=$&td targ v(dn) val=$mid fall=1 td=$&td
  meas tran wub trig v(upb) val=$mid fall=1 td=$&td targ v(upb) val=$mid rise=1 td=$&td
  meas tran wdb trig v(dnb) val=$mid fall=1 td=$&td targ v(dnb) val=$mid rise=1 td=$&td
  let tw = td + 2n
  meas tran ubmin min v(xpfd.ub) from=$&td to=$&tw
  meas tran dbmin min v(xpfd.db) from=$&td to=$&tw
  let err[k] = (tf - tr)*1e12
  let dwp[k] = (wu - wd)*1e12
  let dwb[k] = (wub - wdb)*1e12
  let e = err[k]
  let a = dwp[k]
  let b = dwb[k]
  let wu = wu*1e12
  let wd = wd*1e12
  echo "error $&e ps: up $&wu dn $&wd ps, up-dn $&a ps, upb-dnb $&b ps, ub low $&ubmin V, db low $&dbmin V"
  let k = k + 1
end

* Fit slopes from -10 to +10 ps
let sx = 0
let sp = 0
let sb = 0
let k = 0
while k < 7
  let sx = sx + err[k]/7
  let sp = sp + dwp[k]/7
  let sb = sb + dwb[k]/7
  let k = k + 1
end
let sxx = 0
let sxp = 0
let sxb = 0
let k = 0
while k < 7
  let sxx = sxx + (err[k] - sx)*(err[k] - sx)
  let sxp = sxp + (err[k] - sx)*(dwp[k] - sp)
  let sxb = sxb + (err[k] - sx)*(dwb[k] - sb)
  let k = k + 1
end
let slope_pins = sxp/sxx
let slope_bars = sxb/sxx
echo "slope_pins = $&slope_pins"
echo "slope_bars = $&slope_bars"
.endc
.end
