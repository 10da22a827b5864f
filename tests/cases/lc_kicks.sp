Charge kicks into a near-sinusoidal LC oscillator
* A 2 nH, 1.24 pF tank with Q = 11 and a cubic negative conductance settles at 1 V, so its ISF is
* close to cos(theta) and Gamma_rms to 1/sqrt(2). @KICKS@ is filled by the test.

lt out 0 2n
ct out 0 1.24p ic=1
rt out 0 442
* 1.2/R of negative conductance, limited to 1 V by the cubic term
bneg 0 out i = 2.715e-3*v(out) - 6.033e-4*v(out)*v(out)*v(out)

* Kicks into the tank, read by vkick
ikick 0 kin pwl(@KICKS@)
vkick kin out dc 0

.options method=trap reltol=1e-5
.control
set filetype=binary
tran 1p @STOP@ 0 1p uic
write lc_kicks.raw
.endc
.end
