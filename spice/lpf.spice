* Loop filter

.subckt lpf vctrl vfilt vss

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
* 1.90 pF, because the oscillator's control port adds about 0.2 pF to the 2.1 pF of the design
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30.67 l=30.67

* Wire load
* 300 um of met3 from the filter to the oscillator's control port at 0.1 fF/um
cwctrl vctrl vss 30f

.ends lpf
