# TSPC divide-by-2

drc off
units microns
snap internal
load tspc_div2

# Set the rows, pad rows and channel tracks
# Each stack is two abutted two-finger devices, so its midpoint takes the outer contacts
# and a short metal2 strap.
set ntop 2.97
set pbot 5.72
set ynp [expr {$ntop + 0.275}]
set ypp [expr {$pbot - 0.32}]
set t1 3.62
set t2 4.10
set t3 4.58
set t4 5.06

# Paint a rectangle given in microns
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a vertical or horizontal wire along its centre line
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}
proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Drop a local-interconnect to metal1 contact
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Drop a metal1 to metal2 via, its pads 0.32 um tall
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a gate connection from local interconnect up to metal2
proc stack {x y} {
    mcon $x $y
    via $x $y
}

# Place a generated transistor
# The generator puts the cell's lower left corner on the box, so the device is moved
# afterwards until its diffusion is centred on x and starts at y0.
proc device {name type x y0 params} {
    box -100um 0um -100um 0um
    magic::gencell sky130::$type $name l 0.15 guard 0 viagate 0 {*}$params
    select cell $name
    set diffusion [expr {[string match *nfet* $type] ? "ndiff" : "pdiff"}]
    select clear
    select area $diffusion
    lassign [select bbox] dx0 dy0 dx1 dy1
    select cell $name
    lassign [box values] bx0 by0
    set shiftx [expr {$x - ($dx0 + $dx1) / 2.0}]
    set shifty [expr {$y0 - $dy0}]
    move to [expr {$bx0 + $shiftx}]um [expr {$by0 + $shifty}]um
    select clear
}

# Place NMOS with the diffusion top on the row, and PMOS with the bottom on it
# A single finger takes its gate contact on the channel side only.
proc nmos {name x w nf} {
    global ntop
    set params [list w $w nf $nf]
    if {$nf == 1} { lappend params botc 0 }
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$ntop - $w}] $params
}
proc pmos {name x w nf} {
    global pbot
    set params [list w $w nf $nf]
    if {$nf == 1} { lappend params topc 0 }
    device $name sky130_fd_pr__pfet_01v8 $x $pbot $params
}

# Tie the fingers of a gate with a poly bar on the channel side
# The generator puts the gate contacts of 0.15 um fingers on alternate sides, so half of them face the rail.
proc nbar {g0 g1} {
    global ntop
    rect poly [expr {$g0 - 0.075}] [expr {$ntop + 0.11}] [expr {$g1 + 0.075}] [expr {$ntop + 0.44}]
}
proc pbar {g0 g1} {
    global pbot
    rect poly [expr {$g0 - 0.075}] [expr {$pbot - 0.485}] [expr {$g1 + 0.075}] [expr {$pbot - 0.12}]
}

# Place the PMOS row
pmos xmenp   0.72 0.84 1
pmos xmgp2   2.20 1    1
pmos xmgp1   3.46 4    2
pmos xmcp    4.42 4    2
pmos xmp1    5.94 1.5  2
pmos xmp2    6.90 1.5  2
pmos xmp3    8.42 1.5  2
pmos xmp4   10.90 2    2
pmos xmkp   13.38 1.5  2
pmos xmrp1  14.90 4    2
pmos xmrp2  15.86 4    2
pmos xmqp   17.38 4    2

# Place the NMOS row
nmos xmenn   0.72 0.42 1
nmos xmgn2   1.98 2    2
nmos xmgn1   2.94 2    2
nmos xmcn    4.70 2    3
nmos xmn1    6.20 1    1
nmos xmn3    7.46 1.5  2
nmos xmn2    8.42 1.5  2
nmos xmn5    9.94 1    2
nmos xmn4   10.90 1    2
nmos xmpark 12.16 0.42 1
nmos xmkn   13.16 1    1
nmos xmrn1  14.42 1.5  2
nmos xmrn2  15.38 1.5  2
nmos xmqn   17.38 1.25 2

# Tie the multi-finger gates
foreach {g0 g1} {3.22 3.70 4.18 4.66 5.70 6.18 6.66 7.14 8.18 8.66 10.66 11.14
                 13.14 13.62 14.66 15.14 15.62 16.10 17.14 17.62} {
    pbar $g0 $g1
}
foreach {g0 g1} {1.74 2.22 2.70 3.18 4.22 5.18 7.22 7.70 8.18 8.66 9.70 10.18
                 10.66 11.14 14.18 14.66 15.14 15.62 17.14 17.62} {
    nbar $g0 $g1
}

# Draw the well, the taps and the rails
rect nwell 0.15 5.1 18.2 10.91
rect psd 0.10 0.03 18.0 0.37
rect psc 0.22 0.10 17.88 0.27
rect li 0.14 0.10 17.96 0.27
rect mcon 0.22 0.10 17.88 0.27
rect m1 0 0 18.2 0.48
rect nsd 0.35 10.32 18.0 10.73
rect nsc 0.47 10.44 17.88 10.61
rect li 0.39 10.44 17.96 10.61
rect mcon 0.47 10.44 17.88 10.61
rect m1 0 10.285 18.2 10.765

# Run the sources to the rails
foreach {x top} {0.94 6.56 1.98 6.72 2.98 9.72 3.94 9.72 4.90 9.72 5.94 7.22 7.94 7.22
                 8.90 7.22 10.42 7.72 11.38 7.72 12.90 7.22 13.86 7.22 14.90 9.72
                 16.90 9.72 17.86 9.72} {
    rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] 10.4
}
foreach {x bottom} {0.94 2.55 1.98 0.97 3.98 0.97 4.94 0.97 5.98 1.97 7.46 1.47 9.94 1.97
                    12.38 2.55 12.94 1.97 14.42 1.47 16.90 1.72 17.86 1.72} {
    rect m1 [expr {$x - 0.115}] 0.45 [expr {$x + 0.115}] [expr {$bottom + 0.1}]
}

# Strap the stack midpoints over the rows
foreach {y x0 x1} {1.97 1.50 3.42  6.47 5.46 7.38  2.22 6.98 8.90  2.47 9.46 11.38
                   2.22 13.94 15.86  7.72 14.42 16.34} {
    foreach x [list $x0 [expr {($x0 + $x1) / 2.0}] $x1] { via $x $y }
    hwire m2 $y $x0 $x1 0.14
}

# Wire en
vwire li 0.72 3.16 5.485 0.17
rect li 2.115 3.16 2.305 5.485
hwire li $t1 0.72 2.21 0.17
mcon 1.46 $t1
rect m1 1.31 3.42 1.61 3.82

# Wire clk
rect li 3.095 3.16 3.305 5.485
hwire li $t1 3.18 3.70 0.17
mcon 3.70 $t1
rect m1 3.55 3.42 3.85 3.80

# Wire enb
vwire m1 0.50 $ntop $pbot 0.14
via 0.50 $t4
vwire li 12.16 3.16 [expr {$t4 + 0.085}] 0.17
stack 12.16 $t4
hwire m2 $t4 0.50 12.16 0.14

# Wire clkb
vwire m1 2.42 $t2 $pbot 0.14
vwire m1 3.46 $t2 $pbot 0.14
vwire m1 2.94 $ntop $t2 0.14
hwire m1 $t2 2.35 3.95 0.17
mcon 3.95 $t2
vwire li 4.18 [expr {$t2 - 0.085}] 5.485 0.17
hwire li $t2 3.865 4.785 0.17
vwire li 4.70 3.16 [expr {$t2 + 0.085}] 0.17

# Wire ck
vwire m1 4.42 $t3 $pbot 0.14
vwire m1 4.46 $ntop $t3 0.14
vwire m1 5.42 $ntop $t3 0.14
hwire m1 $t3 4.35 6.10 0.17
via 5.42 $t3
vwire li 6.66 [expr {$t3 - 0.085}] 5.485 0.17
hwire li $t3 6.10 6.745 0.17
mcon 6.10 $t3
vwire li 7.70 3.16 [expr {$t3 + 0.085}] 0.17
vwire li 8.18 [expr {$t3 - 0.085}] 5.485 0.17
hwire li $t3 7.615 8.265 0.17
stack 7.70 $t3
vwire li 11.14 3.16 [expr {$t3 + 0.085}] 0.17
hwire li $t3 11.14 11.485 0.17
stack 11.40 $t3
rect li 13.055 3.16 13.245 5.485
hwire li $t3 12.765 13.15 0.17
stack 12.85 $t3
vwire li 15.62 [expr {$t3 - 0.085}] 5.485 0.17
hwire li $t3 15.535 16.035 0.17
stack 15.95 $t3
hwire m2 $t3 5.42 15.95 0.14

# Wire c
vwire li 5.70 [expr {$t1 - 0.085}] 5.485 0.17
vwire li 6.20 3.16 [expr {$t1 + 0.085}] 0.17
hwire li $t1 5.615 6.285 0.17
stack 5.92 $t1
vwire m1 10.90 $ntop $pbot 0.14
via 10.90 $t1
vwire m1 11.94 $ntop $t1 0.14
via 11.94 $t1
vwire li 14.66 3.16 5.485 0.17
stack 14.66 $t1
hwire m2 $t1 5.92 14.66 0.14

# Wire a
vwire m1 6.90 $t2 $pbot 0.14
via 6.90 $t2
vwire m1 6.42 $ntop $t2 0.14
via 6.42 $t2
vwire li 8.66 3.16 [expr {$t2 + 0.085}] 0.17
hwire li $t2 8.66 9.085 0.17
stack 9.0 $t2
hwire m2 $t2 6.42 9.0 0.14

# Wire b
vwire m1 8.42 $ntop $pbot 0.14
hwire m1 $t1 8.35 10.18 0.17
mcon 10.18 $t1
vwire li 10.18 3.16 [expr {$t1 + 0.085}] 0.17
vwire li 10.66 [expr {$t1 - 0.085}] 5.485 0.17
hwire li $t1 10.095 10.745 0.17

# Wire ckn
vwire m1 13.38 $ntop $pbot 0.14
via 13.38 $t2
vwire li 15.62 3.16 [expr {$t2 + 0.085}] 0.17
hwire li $t2 15.535 16.035 0.17
stack 15.95 $t2
hwire m2 $t2 13.38 15.95 0.14

# Wire qx
vwire m1 15.86 $t4 $pbot 0.14
vwire m1 15.38 $ntop $t4 0.14
hwire m1 $t4 15.31 16.60 0.17
mcon 16.60 $t4
hwire li $t4 16.515 17.705 0.17
vwire li 17.14 [expr {$t4 - 0.085}] 5.485 0.17
vwire li 17.62 3.16 [expr {$t4 + 0.085}] 0.17

# Wire q
vwire m1 17.38 $ntop $pbot 0.14

# Label the ports in subcircuit order
foreach {name x0 y0 x1 y1} {vdd 0.2 10.32 1.0 10.72  vss 0.2 0.05 1.0 0.43  clk 3.55 3.42 3.85 3.80
                            en 1.31 3.42 1.61 3.82  q 17.31 3.8 17.45 4.6} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c m1
    port make
}

save tspc_div2
gds write tspc_div2
