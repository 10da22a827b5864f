* Loop filter

.subckt lpf vctrl vfilt vtune vss

* Zero resistor
* 8.05 kohm puts the crossover at 2.45 MHz at the typical lock point (Kvco 341 MHz/V) and keeps it
* within 1.5 to 2.8 MHz over every lock point and span end. Two 4.03 kohm segments of res_high_po
* 1.41 um wide, the width of the pump's reference resistor, so that Icp R holds at 1.61 V.
xr1 vctrl rmid vss sky130_fd_pr__res_high_po_1p41 l=16.27
xr2 rmid vfilt vss sky130_fd_pr__res_high_po_1p41 l=16.27

* C1
* 70 pF, 28 times C2 with the row and the control port (1.9 pF at the typical lock point), so that
* the zero sits at 280 kHz, far enough below the crossover for 55 degrees at every corner.
* Twenty 41.68 um square MIM units of 3.50 pF.
xc1_01 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_02 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_03 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_04 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_05 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_06 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_07 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_08 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_09 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_10 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_11 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_12 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_13 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_14 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_15 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_16 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_17 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_18 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_19 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68
xc1_20 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68

* C2
* 0.50 pF at the pump's node. The control port and C3 behind R3 add to it at the crossover and set
* the pole above it, so C2 is kept small. With R3 it holds the tank's second harmonic at the pump
* under 2 mV.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Third pole
* The varactor wells carry the tank's common-mode second harmonic (20 to 60 mV at 6.4 GHz at the
* row), which the pump's switches and amplifiers would sense. R3 = 2.0 kohm with C3 and the port
* (1.4 to 2.6 pF over the window) puts the pole 13 to 18 times above the crossover at each lock point.
xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48
* C3, 0.1 pF at the varactor row
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Wire load
* 300 um of met3 from the filter to R3 at the oscillator's control port at 0.1 fF/um
cwctrl vctrl vss 30f

.ends lpf
