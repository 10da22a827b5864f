* Behavioural oscillator
* Phase is kept in oscillator cycles relative to fnom, so that it stays small
* over a long run and ngspice's relative tolerance holds in picoseconds.
.subckt osc_phase vctrl phase fmid=3.2e9 kvco=220e6 vmid=0.9 fnom=3.2e9 cport=1.9p

* Control-port load, 1.9 pF at 2 MHz at the typical lock point
cport vctrl 0 {cport}

* Frequency offset in GHz
bdf df 0 v = 1e-9*({fmid} - {fnom} + {kvco}*(v(vctrl) - {vmid}))

* Phase integrator
aint df phase phase_integrator
.model phase_integrator int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-9 out_ic=0)
.ends
