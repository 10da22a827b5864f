Differential current sense of the held tank
* The same sense as benches/model/noise_oscillator.sp, v(sense) = (i(vholdp) - i(vholdn))/2.
* A 1 kohm resistor across the tank must read 4kT/R, and one from outp to ground kT/R.

vholdp outp 0 dc 1 ac 1
vholdn outn 0 dc 1
hp senp 0 vholdp 0.5
hn sense senp vholdn -0.5
racross outp outn 1k
rground outp 0 1k

.control
set filetype=binary
alter rground resistance = 1e15
noise v(sense) vholdp dec 1 1e6 1e9
setplot noise1
write across.raw
alter rground resistance = 1k
alter racross resistance = 1e15
noise v(sense) vholdp dec 1 1e6 1e9
setplot noise3
write grounded.raw
.endc
.end
