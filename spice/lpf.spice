* Loop filter

.subckt lpf vctrl vfilt vtune vss

* Zero resistor
* 8.1 kohm. A wake whose lock point lies far from mid-rail ends in the C1 tail, so R C1 is cut from
* 0.51 to 0.42 us at tt. R is held at the least that keeps the crossover above 1.5 MHz at every
* lock point and span end at the pump's current (model/loop_design.py), since 7.2 kohm left
* 1.37 MHz at the high span end at ss and -40 C. Two 4.05 kohm segments of res_high_po 1.41 um
* wide, the width of the pump's reference resistor, so that Icp R holds over the corners.
xr1 vctrl rmid vss sky130_fd_pr__res_high_po_1p41 l=16.33
xr2 rmid vfilt vss sky130_fd_pr__res_high_po_1p41 l=16.33

* C1
* 52 pF. Thirteen units in place of fifteen shorten the wake's tail to 2.68 us at ss. With 8.1 kohm
* the zero sits at 380 kHz, and C1 stays 15 to 23 times C2 with the row and the control port, which
* holds the margin at 50.7 degrees or more at every lock point that drift reaches. Twelve units left
* 49.8 degrees there at ff.
* Thirteen 44.57 um square MIM units of 4.0 pF.
xc1_01 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_02 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_03 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_04 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_05 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_06 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_07 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_08 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_09 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_10 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_11 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_12 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1_13 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* C2
* 0.70 pF at the pump's node. The control port and C3 behind R3 add to it at the crossover and set
* the pole above it, so C2 is kept small. With R3 it holds the tank's second harmonic at the pump
* under 2 mV (0.50 pF left 2.07 mV at ff and -40 C at the window's high point).
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* Third pole
* The varactor wells carry the tank's common-mode second harmonic (15 to 80 mV at 6.4 GHz at the
* row), which the pump's switches and amplifiers would sense. R3 = 2.0 kohm with C3 and the port
* (1.4 to 2.6 pF over the window) puts the pole 15 to 22 times above the crossover at each lock point.
xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48
* C3, 0.1 pF at the varactor row
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Wire load
* 300 um of met3 from the filter to R3 at the oscillator's control port at 0.1 fF/um
cwctrl vctrl vss 30f

.ends lpf
