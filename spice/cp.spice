* Charge pump

.subckt cp vdd vss up upb dn dnb en en_source preset ib vctrl vfilt

* Enable chain
* The enable switches take en and enb and the bypasses the later endl and endlb, so that at en's rise each
* path to vctrl is made before its bypass breaks. Sized to drive the 180 um gates within the first ns.
xmen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmen3 endl enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen4 endl enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmen5 endlb endl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen6 endlb endl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source enable inverter, minimum size for a static control line
xmes1 en_sourceb en_source vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmes2 en_sourceb en_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Preset inverter, minimum size for a static control line
xmpr1 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bias from ib
* Long devices at 2.5 uA per um of width, so that every tail is a width ratio of the 20 uA diode
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Mid-rail divider
* Two equal 80 kohm strings, 11 uA, shared by the current reference and the preset
xrd1 vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=80
xrd2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=80

* Reference resistor
* About 36 kohm of the filter resistor's width, so that Icp times the filter's R tracks process and temperature
xrr1 dref rr1 vss sky130_fd_pr__res_high_po_1p41 l=37.6
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po_1p41 l=37.6
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po_1p41 l=37.6
xrr4 rr3 vss vss sky130_fd_pr__res_high_po_1p41 l=37.6

* Reference amplifier
* Holds dref at mid-rail, NMOS input because the common mode is vdd/2, 10 uA tail
xmra1 ra1 dref rtail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmra2 vgr vmid rtail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmra3 ra1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra4 vgr ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra5 rtail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dominant pole of the reference loop, 0.8 pF, because 0.2 pF rang near 11 MHz with ss devices at -40 C
xcgr vgr vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Reference device and copy
* 25 uA each, sized for about 0.35 V of overdrive so that vgr stays inside the amplifier's output range
xmpref dref vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcopy vbn vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sink diode, one finger of the output sink
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sources off while en_source is low
* en_source rises well before en, so that the matching loop has slewed vbp down from the rail and
* settled before the first path to vctrl is made. Holding vbp at the rail keeps standby power low.
xmoffn vbn en_sourceb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp vbp en_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Up source and switches
* The sources, the replica and the bias loops keep running while en is low, and only the paths to vctrl
* are cut, so that no node of the source moves at en's rise. A source switched off at its gate or drain
* kicks vbp by tens of millivolts at en's rise, which the matching loop takes 40 to 300 ns to remove.
* 0.2 V of overdrive at 200 uA leaves headroom at the top of the window at 1.71 V
xmup vdd vbp ps vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
* Switches sized for under 0.1 V drop at 200 uA
xmupsw uo upb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmupdm ud up ps vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* Enable switch on the vctrl side, so that its junctions stay off ps. A transmission gate, because a
* PMOS alone barely conducts at the window's low end with ss devices at -40 C, which moved ps and the
* offset there.
xmupen vctrl enb uo vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18
+ ad=26.1 as=29 pd=185.22 ps=205.8
xmupen2 vctrl en uo vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=42 ps=62.8
* Carries the current into vbuf while en is low, also during detector pulses in the band search
xmupby vbuf endl uo vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18
+ ad=26.1 as=29 pd=185.22 ps=205.8
* Copies of both on the dummy side, one always on and one always off, so that ps sits at the same level
* in both states and sees the same load
xmupdx vbuf vss ud vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18
+ ad=26.1 as=29 pd=185.22 ps=205.8
xmupdx2 vbuf vdd ud vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=42 ps=62.8
xmupdy vbuf vdd ud vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18
+ ad=26.1 as=29 pd=185.22 ps=205.8

* Down sink and switches
* Eight fingers of the sink diode, 200 uA
xmdn ns vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xmdnsw do dn ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdndm dd dnb ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Enable switch, bypass and dummy-side copies, as in the up path
xmdnen vctrl en do vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xmdnen2 vctrl enb do vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4
+ ad=6.96 as=10.44 pd=50.4 ps=75.36
xmdnby vbuf endlb do vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xmdndx vbuf vdd dd vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xmdndx2 vbuf vss dd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4
+ ad=6.96 as=10.44 pd=50.4 ps=75.36
xmdndy vbuf vss dd vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* Replica branch
* One eighth of the output branch with its switches on, 25 uA. The up replica is 1.5% narrower than an
* eighth, which raises the output up current by as much and centres the offset over the window.
xmrup rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.7 l=1 nf=2
+ ad=2.857 as=5.713 pd=20.28 ps=40.56
xmrupsw ruo vss rps vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmrupen x vss ruo vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15
+ ad=6.525 as=6.525 pd=45.58 ps=45.58
xmrupen2 x vdd ruo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrdnen2 x vss rdo vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrdnsw rdo vdd rns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrdnen x vdd rdo vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrdn rns vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Matching amplifier
* Drives vbp until the replica midpoint sits at vctrl, which makes up equal down at any vctrl.
* NMOS and PMOS pairs in parallel cover the whole window, 5 uA tails.
xmma1 ma1 x mtn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmma2 vbp vctrl mtn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmma3 ma1 ma1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmma4 vbp ma1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmma5 mtn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb1 mb1 x mtp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmb2 vbp vctrl mtp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmb3 mb1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb4 vbp mb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb5 mtp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller capacitor across the replica source, 0.85 pF, splits the poles at vbp and x
xcmm vbp x sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Buffer input select
* vctrl in normal operation, the mid-rail divider in preset
xmsn1 bin presetb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp1 bin preset vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 bin preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 bin presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer first stage
* NMOS and PMOS pairs summed at o1 cover the window, 10 uA tails.
* The NMOS pair is narrow and long so that its tail, and with it the lowest o1, sits low enough for
* vbuf to follow vctrl at the top of the window with slow devices at 1.71 V and -40 C.
xmba1 ba1 vbuf btn vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmba2 o1 bin btn vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmba3 ba1 ba1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmba4 o1 ba1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmba5 btn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbb1 bb1 vbuf btp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbb2 o1 bin btp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbb3 bb1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb4 o1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbb5 btp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* Buffer output stage
* The PMOS is sized so that o1 stays inside both pairs' output range while vbuf sources the sink's 60 uA
* and the difference of the idle up and down currents at the top of the window at 1.71 V and -40 C.
* The 60 uA sink sets the preset slew downwards.
xmbo1 vbuf o1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32
xmbo2 vbuf ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
* Miller capacitor, 0.85 pF, for a stable buffer with C1 switched on in preset
xcbc o1 vbuf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Holds vbuf through the 200 uA steering transients
xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Preset switches onto vctrl and vfilt
xmpsn1 vctrl preset vbuf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsp1 vctrl presetb vbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpsn2 vfilt preset vbuf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsp2 vfilt presetb vbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cp
