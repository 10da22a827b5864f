Gopril model divider restart
.include "@HEADER@"
.include "@NETLIST@"

.param fin=@FIN@ amp=0.8 rsrc=300 trel=3n
.options method=trap

vsup vdd 0 {vdd}

* bias mirror, 20 uA into the buffer's ib
iref pref 0 20u
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib ib pref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank stand-in, as in the div bench: a sine about vdd through 300 ohm a side
vtp tp vdd sin(0 {amp} {fin} 0)
vtn tn vdd sin(0 {-amp} {fin} 0)
rtp tp inp {rsrc}
rtn tn inn {rsrc}

* en_div from the logic's flip-flop, 100 ps edge through 200 ohm
ven enr 0 pulse(0 {vdd} {trel} 100p 100p 1 2)
ren enr en_div 200

* buffer and divider chain, as in the analog top
xbuf vdd 0 inp inn vdd ib ck32 cml2cmos
xdiva vdd 0 ck32 en_div ck16 tspc_div2
xdivb vdd 0 ck16 en_div ck8 tspc_div2
xdiv8 vdd 0 ck8 en_div fb div8

* loads and wires, as in the analog top
cck32 ck32 0 5f
cphy ck16 0 55f
cck8 ck8 0 7f
* fb's 150 um to the detector and its receiver
cfb fb 0 25f

.control
set num_threads=1
@POINTS@
.endc

.end
