* Behavioural divider
* fb rises each time the oscillator's phase passes a multiple of n cycles.
* sharp sets the edge: 30 gives about 120 ps from 10 to 90% at 100 MHz.
* start puts the first rising edge a quarter period in, so that fb starts low.
.subckt div_phase vdd vss phase fb n=32 fnom=3.2e9 sharp=30 rout=1k start=0.25

* Square of the divided phase
bfb fbi vss v = v(vdd, vss)*0.5*(1 + tanh({sharp}*sin(2*pi*(({fnom}*time + v(phase))/{n} - {start}))))

* Output resistance of a static gate
rout fbi fb {rout}
.ends
