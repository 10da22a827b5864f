* Loop filter

.subckt lpf vctrl vfilt vtune vss

* Zero resistor
* 7.2 kohm, 15% under the 8.5 kohm that put the crossover at 2.5 MHz, so that with C1 the tail of a
* wake from a lock point far from mid-rail settles within 2.5 us at ss. The crossover stays within
* 1.5 to 3 MHz at every lock point. Two 3.6 kohm segments of res_high_po 1.41 um wide, the width of
* the pump's reference resistor, so that Icp R holds over the corners.
xr1 vctrl rmid vss sky130_fd_pr__res_high_po_1p41 l=14.44
xr2 rmid vfilt vss sky130_fd_pr__res_high_po_1p41 l=14.44

* C1
* 48 pF. The wake from a far lock point ends in the C1 tail, so R C1 is cut from 0.51 to 0.35 us at
* tt. C1 falls faster than R, which keeps the zero at 460 kHz and the phase margin above 50 degrees
* at every lock point and span end. Eleven units with R 10% lower left 49.8 degrees at ff.
* Twelve 44.57 um square MIM units of 4.0 pF.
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
