Two clocks of known phase for the raw reader
* fb lags ref by 40 ps; both are 100 MHz with 100 ps edges
vref ref 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
vfb fb 0 pulse(0 1.8 1.04n 100p 100p 4.9n 10n)
rref ref 0 1k
rfb fb 0 1k
.control
set num_threads=1
set filetype=binary
tran 10p 40n 0 10p
write $inputdir/../ring_clock.raw v(ref) v(fb)
.endc
.end
