* Loop filter

.subckt lpf vctrl vfilt vtune vss

* Zero resistor
* Two 5 kohm segments of res_high_po 1.41 um wide, the width of the pump's reference resistor
xr1 vctrl rmid vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr2 rmid vfilt vss sky130_fd_pr__res_high_po_1p41 l=20.5

* C1
* Ten 41.1 um square MIM units of 3.40 pF, 34.0 pF in all
xc1a vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1b vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1c vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1d vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1e vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1f vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1g vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1h vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1i vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1
xc1j vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.1 l=41.1

* C2
* 0.90 pF at the pump's node. The oscillator's control port (1.05 to 2.1 pF) and C3 sit behind R3
* and add to C2 at the crossover, so C2 is kept small: about 3 pF in all at mid-rail, near the
* first cut's 1.9 pF plus the port.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* Third pole
* The varactor wells carry the tank's common-mode second harmonic (60 to 120 mV peak to peak at
* 6.4 GHz at the row in the loop), which the pump's switches and amplifiers would sense. R3 and C2
* cut it to under 1.5 mV at the pump. R3 = 3.0 kohm with C3 and the port, 1.55 to 2.6 pF, puts the
* pole at 20 to 34 MHz, ten or more times the crossover.
xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=11.8
* C3, 0.50 pF at the varactor row
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Wire load
* 300 um of met3 from the filter to R3 at the oscillator's control port at 0.1 fF/um
cwctrl vctrl vss 30f

.ends lpf
