# CML to CMOS buffer layout

snap internal
load cml2cmos

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# paint a square of half size h centred on x y
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# place a kit device centred on x y, mirrored left to right when flip is 1
proc device {name type x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) * 0.0025}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) * 0.0025}]]
    if {$flip} {
        sideways
    }
    select clear
}

# stack contacts from metal1 up to metal n at x y
proc via {x y n} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.185
    square via1 $x $y 0.13
    if {$n >= 3} {
        square metal3 $x $y 0.25
        square via2 $x $y 0.14
    }
    if {$n >= 4} {
        square metal4 $x $y 0.25
        square via3 $x $y 0.16
    }
}

# contact metal2 to metal3 at x y, leaving metal1 free
proc via23 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

# contact local interconnect to metal1 at x y
proc licon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.085
}

# draw a metal1 rail over a substrate or well tap from x1 to x2 centred on y
proc tap {kind x1 x2 y} {
    rect ${kind}d $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# join resistor segments at x1 and x2 with metal1 at their top or bottom ends
proc jumper {x1 x2 y1 y2} {
    rect metal1 [expr {min($x1, $x2) - 0.125}] $y1 [expr {max($x1, $x2) + 0.125}] $y2
}

# draw the rails, the substrate tap under vss
tap ps -17.4 22.2 0.3
rect metal1 -17.4 17.4 22.2 18.0

# place the pair and its tail source
# The gates are contacted on local interconnect only, so metal1 may cross them.
device Mtail nfet_01v8 0 4.0 0 w 5 l 0.3 nf 6 guard 0 viagate 0
device Minp nfet_01v8 -1.2 8.6 0 w 2 l 0.15 nf 2 guard 0 viagate 0
device Minn nfet_01v8 1.2 8.6 1 w 2 l 0.15 nf 2 guard 0 viagate 0

# place the loads
device Rln res_high_po_0p69 -1.2 13.9 0 l 2.6 guard 0
device Rlp res_high_po_0p69 1.2 13.9 0 l 2.6 guard 0

# place the gate bias resistors, five segments of 8 um each
device Rbp res_high_po_0p35 -4.56 7.08 0 l 8 nx 5 guard 0
device Rbn res_high_po_0p35 4.56 7.08 0 l 8 nx 5 guard 0

# place the capacitors over the bias resistors
device Cinp cap_mim_m3_1 -4.8 12.2 1 w 2.5 l 2.5
device Cinn cap_mim_m3_1 4.8 12.2 0 w 2.5 l 2.5
device Cdum cap_mim_m3_1 -5.05 7.5 1 w 3 l 3
device Cout cap_mim_m3_1 6.425 4.775 0 w 5.75 l 8.45

# place the tail switch and the input pull-up under the output capacitor
device Mtsw nfet_01v8 8.35 4.0 0 w 5 l 0.15 nf 4 guard 0 viagate 0
device Msbu pfet_01v8 8.9 8.15 0 w 0.42 l 0.15 nf 1 guard 0 viagate 0

# place the bias divider, ten and three segments
device Rbbot res_high_po_0p35 -10.785 8.58 0 l 11 nx 10 guard 0
device Rbtop res_high_po_0p35 -16.18 7.58 0 l 9 nx 3 guard 0

# place the feedback resistor, four segments of 10 um
device Rfb res_high_po_0p35 11.695 8.08 0 l 10 nx 4 guard 0

# place the inverters, n-channel row and p-channel row
device Msbn nfet_01v8 15.2 2.55 0 w 1.5 l 0.15 nf 4 guard 0 viagate 0
device Md1n nfet_01v8 17.7 2.3 1 w 1.5 l 0.15 nf 2 guard 0 viagate 0
device Md2n nfet_01v8 19.78 2.3 1 w 1.5 l 0.15 nf 2 guard 0 viagate 0
device Msbp pfet_01v8 15.2 5.8 0 w 3 l 0.15 nf 6 guard 0 viagate 0
device Md1p pfet_01v8 17.94 5.8 0 w 3 l 0.15 nf 3 guard 0 viagate 0
device Md2p pfet_01v8 20.02 5.425 0 w 2.25 l 0.15 nf 3 guard 0 viagate 0

# place the footer, the bias switches and the mirror diode above the inverters
device Msbf nfet_01v8 15.5 13.5 0 w 3 l 0.15 nf 6 guard 0 viagate 0
device Mdsw nfet_01v8 18.25 13.0 0 w 2 l 0.15 nf 2 guard 0 viagate 0
device Mdio nfet_01v8 19.6 13.0 0 w 1.2 l 0.3 nf 1 guard 0 viagate 0
device Mbsw nfet_01v8 20.7 13.0 0 w 0.42 l 0.15 nf 1 guard 0 viagate 0

# draw the n-wells and their taps
rect nwell 13.3 3.75 21.1 8.85
tap ns 13.9 19.9 8.25
rect metal1 13.4 7.95 20.5 8.55
via 13.6 8.25 2
via 13.6 17.7 2
rect metal2 13.415 8.25 13.785 17.7
rect nwell 8.1 7.3 9.5 9.7
tap ns 8.3 9.25 9.25
via 8.5 9.25 2
via 8.5 17.7 2
rect metal2 8.315 9.25 8.685 17.7

# draw a substrate tap for the footer and the bias switches, tied to the vss rail at the right edge
tap ps 14.0 22.2 11.0
rect metal1 21.9 0.0 22.2 11.3

# wire tail: pair sources to the tail drains
rect metal1 -1.885 7.2 1.885 7.45
foreach x {-1.68 -0.72 0.72 1.68} {
    rect metal1 [expr {$x - 0.115}] 7.2 [expr {$x + 0.115}] 7.6
}
foreach x {-1.77 -0.59 0.59 1.77} {
    rect metal1 [expr {$x - 0.115}] 6.5 [expr {$x + 0.115}] 7.45
}

# wire tsw: tail sources to the switch drains on metal2
rect metal1 -1.295 0.8 1.295 1.05
foreach x {-1.18 0 1.18} {
    rect metal1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] 1.5
}
foreach x {7.87 8.83} {
    rect metal1 [expr {$x - 0.115}] 0.95 [expr {$x + 0.115}] 1.5
    via $x 0.95 2
}
via 1.18 0.95 2
rect metal2 1.18 0.765 8.83 1.135

# wire vss: switch sources to the rail
foreach x {7.39 8.35 9.31} {
    rect metal1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] 1.5
}

# wire en at the tail switch, gates joined in poly
rect poly 7.555 6.58 9.235 6.73
rect locali 8.905 6.69 9.8 6.86
licon 9.68 6.775
rect metal1 9.565 6.775 9.795 16.45
via 9.68 16.45 3

# wire en and x0 at the input pull-up
rect locali 8.735 8.595 9.8 8.765
licon 9.68 8.68
rect metal1 8.565 8.36 8.795 8.95
via 9.12 8.15 3

# wire ib from the mirror diode to the tail gates
# The track runs past inp as well as inn, so both inputs see the same coupling.
rect locali -1.64 6.69 1.64 6.86
licon 0 6.775
via 0 6.8 2
rect metal2 -0.1 6.8 0.1 15.7
via23 0 15.7
rect metal3 -4.6 15.55 20.145 15.85

# wire gp: gate loop, bias resistor end and coupling capacitor plate
rect locali -2.3 7.24 -1.935 9.96
rect locali -2.3 9.79 -0.795 9.96
rect locali -2.3 7.24 -1.275 7.41
licon -2.115 9.8
rect metal1 -3.025 9.64 -2.0 9.96
rect metal1 -3.025 9.64 -2.775 11.1
rect metal1 -3.025 9.64 -2.39 10.71
rect metal3 -3.02 10.35 -2.3 10.75
via -2.55 10.55 2
square via2 -2.55 10.55 0.14

# wire gn, mirrored
rect locali 1.935 7.24 2.3 9.96
rect locali 0.795 9.79 2.3 9.96
rect locali 1.275 7.24 2.3 7.41
licon 2.115 9.8
rect metal1 2.0 9.64 3.025 9.96
rect metal1 2.775 9.64 3.025 11.1
rect metal1 2.39 9.64 3.025 10.71
rect metal3 2.3 10.35 3.02 10.75
via 2.55 10.55 2
square via2 2.55 10.55 0.14

# wire dn: drain to load and to the dummy capacitor on metal4
rect metal1 -1.315 9.6 -1.085 10.9
via -1.2 10.9 4
rect metal4 -1.45 9.75 -0.95 11.15
rect metal4 -3.65 9.75 -0.95 10.25
rect metal4 -3.65 8.5 -3.15 10.25

# wire dp: drain to load and to the output capacitor on metal4
rect metal1 1.085 9.6 1.315 10.9
via 1.2 10.9 4
rect metal4 0.95 9.75 1.45 11.15
rect metal4 0.95 9.75 3.65 10.25
rect metal4 3.15 8.5 3.65 10.25

# wire vdd to the loads
rect metal1 -1.495 17.1 -0.905 17.4
rect metal1 0.905 17.1 1.495 17.4

# wire inp and inn from the top edge on metal4
rect metal4 -4.35 12.0 -3.85 18.0
rect metal4 3.85 12.0 4.35 18.0

# wire the gate bias resistor segments in series
jumper -2.9 -3.73 1.03 1.3
jumper -4.56 -5.39 1.03 1.3
jumper -3.73 -4.56 12.86 13.13
jumper -5.39 -6.22 12.86 13.13
jumper 2.9 3.73 1.03 1.3
jumper 4.56 5.39 1.03 1.3
jumper 3.73 4.56 12.86 13.13
jumper 5.39 6.22 12.86 13.13

# wire vbg: divider to both bias resistors on metal2
jumper -6.22 -7.05 1.03 1.3
via -15.35 2.0 2
via -6.22 2.0 2
via 6.22 2.0 2
rect metal2 -15.35 1.815 6.22 2.185

# wire the divider segments in series
foreach {a b} {-7.05 -7.88 -8.71 -9.54 -10.37 -11.2 -12.03 -12.86 -13.69 -14.52} {
    jumper $a $b 15.86 16.13
}
foreach {a b} {-7.88 -8.71 -9.54 -10.37 -11.2 -12.03 -12.86 -13.69} {
    jumper $a $b 1.03 1.3
}
jumper -17.01 -16.18 1.03 1.3
jumper -16.18 -15.35 13.86 14.13
rect metal1 -17.135 14.0 -16.885 17.4

# wire vss: dummy capacitor plate down between divider segments
rect metal3 -7.8 7.35 -7.2 7.85
via -7.465 7.6 3
rect metal1 -7.59 0.6 -7.34 7.6

# wire bsw: divider end to its switch on metal3
via -14.52 2.6 2
rect metal2 -14.705 2.6 -14.335 14.95
via23 -14.52 14.95
rect metal3 -14.77 14.8 21.17 15.1
rect metal1 20.805 13.21 21.035 14.95
via 20.92 14.95 3

# wire the feedback resistor segments in series
jumper 10.45 11.28 14.86 15.13
jumper 11.28 12.11 1.03 1.3
jumper 12.11 12.94 14.86 15.13

# wire x0: output capacitor plate to the feedback resistor and the first inverter on metal3
rect metal3 10.1 1.8 10.7 2.3
via 10.45 2.05 3
rect metal3 10.1 3.73 13.75 4.23
via 13.5 3.98 3
licon 13.5 3.98
rect locali 13.35 3.895 14.165 4.065

# join the gates of each inverter in poly
rect poly 13.925 7.38 16.475 7.53
rect poly 14.405 1.57 15.995 1.72
rect poly 14.795 3.6 15.125 3.95
rect poly 15.755 3.6 16.085 3.95
rect poly 17.385 7.38 18.495 7.53
rect poly 17.385 1.32 18.015 1.47
rect poly 17.295 3.4 17.625 3.95
rect poly 19.465 6.63 20.575 6.78
rect poly 19.465 1.32 20.095 1.47
rect poly 19.375 3.4 19.705 3.95

# wire x1: first inverter drains, feedback resistor end and second inverter gates
foreach x {14.24 15.2 16.16} {
    rect metal1 [expr {$x - 0.115}] 3.3 [expr {$x + 0.115}] 4.3
}
rect metal1 14.125 3.46 17.245 3.69
rect metal1 12.815 2.2 14.355 2.45
licon 17.1 3.575
rect locali 16.95 3.49 17.625 3.66
rect locali 17.295 3.24 17.625 4.065

# wire x2: second inverter drains to the output stage gates
rect metal1 17.565 3.0 17.815 4.3
rect metal1 18.545 3.865 18.775 4.3
rect metal1 17.565 3.865 19.145 4.095
licon 19.0 3.98
rect locali 18.9 3.895 19.705 4.065

# wire out: output stage drains
rect metal1 19.665 3.05 19.895 4.3
rect metal1 19.665 3.45 20.855 3.7
rect metal1 20.625 3.45 20.855 4.3

# wire sfoot: pull-down sources up to the footer on metal3
foreach x {14.72 15.68} {
    via $x 2.55 2
}
rect metal2 14.72 2.365 15.68 2.735
via23 15.68 2.55
rect metal3 15.43 2.55 15.93 13.0
via23 15.68 13.0
foreach x {14.54 15.5 16.46} {
    via $x 13.0 2
}
rect metal2 14.54 12.815 16.46 13.185

# wire en at the footer, gates joined in poly
rect poly 14.225 15.08 16.775 15.23
licon 16.7 15.275
rect metal1 16.585 15.275 16.815 16.45
via 16.7 16.45 3
rect metal3 9.43 16.3 21.7 16.6

# wire the inverter sources to the rails
foreach x {17.22 18.18 19.3 20.26} {
    rect metal1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] 1.6
}
foreach x {13.76 14.72 15.68 16.64 17.22 18.18} {
    rect metal1 [expr {$x - 0.115}] 7.3 [expr {$x + 0.115}] 7.95
}
foreach x {19.3 20.26} {
    rect metal1 [expr {$x - 0.115}] 6.55 [expr {$x + 0.115}] 7.95
}

# wire the bias switches, the footer sources and the diode
rect poly 17.935 11.77 18.565 11.92
foreach x {14.06 15.02 15.98 16.94} {
    rect metal1 [expr {$x - 0.115}] 11.3 [expr {$x + 0.115}] 12.1
}
foreach x {17.77 18.73 20.48} {
    rect metal1 [expr {$x - 0.115}] 11.3 [expr {$x + 0.115}] 12.8
}
rect metal1 18.135 14.0 18.365 14.53
rect metal1 19.19 13.6 19.42 14.53
rect metal1 18.135 14.3 19.42 14.53
licon 19.6 12.125
rect metal1 19.455 12.01 20.01 12.24
rect metal1 19.78 12.01 20.01 15.7
via 19.895 15.7 3

# wire en at the bias switches
rect locali 18.325 14.19 21.55 14.36
rect locali 20.535 13.405 21.55 13.575
rect locali 21.35 13.405 21.55 14.36
licon 21.45 14.275
rect metal1 21.335 14.275 21.565 16.45
via 21.45 16.45 3

# label the ports in the subcircuit's order
foreach {name layer x1 y1 x2 y2} {
    vdd metal1 -1.0 17.4 1.0 18.0
    vss metal1 -1.0 0.0 1.0 0.6
    inp metal4 -4.35 17.5 -3.85 18.0
    inn metal4 3.85 17.5 4.35 18.0
    en metal3 20.5 16.3 21.0 16.6
    ib metal3 5.0 15.55 5.5 15.85
    out metal1 19.665 3.3 19.895 4.05
} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

save cml2cmos
gds write cml2cmos
