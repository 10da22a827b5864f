Oscillator control port at one lock point
.include "@HEADER@"
.include "@NETLIST@"

* supplies
vcore vdd 0 {vdd}
vbuf vddb 0 {vdd}
vmir vddm 0 {vdd}

* bias mirror
* Stands in for the bias block's PMOS mirror drains, 20 uA each into vb and ib.
iref mref 0 20u
xmref mref mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vb mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib ib mref vddm vddm sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band code and enable
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
ven en 0 {vdd}

* control pin, driven straight so that its current is the port's
vtune ctrl 0 dc {vdd/2} ac 1

* oscillator and its buffer
xvco vdd 0 ctrl b0 b1 b2 b3 en vb outp outn vco
xbuf vddb 0 outp outn en ib clk cml2cmos
* load with the first divider's clock input
* The drawn tspc_div2 takes 16 fF of charge per clock edge (extracted, tt). A capacitor stands in
* for it to keep the oscillator runs short.
cclk clk 0 16f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set index = 0

* write the admittance and each slice's transfer at the three points
foreach point @POINTS@
  alter vtune dc = $point
  ac dec 20 100k 100meg
  let y = -i(vtune)
  let h1 = (v(ctrl) - v(xvco.v1p))/v(ctrl)
  let h2 = (v(ctrl) - v(xvco.v2p))/v(ctrl)
  let h3 = (v(ctrl) - v(xvco.v3p))/v(ctrl)
  let yre = real(y)
  let yim = imag(y)
  let h1re = real(h1)
  let h1im = imag(h1)
  let h2re = real(h2)
  let h2im = imag(h2)
  let h3re = real(h3)
  let h3im = imag(h3)
  wrdata port_{$index}.txt yre yim h1re h1im h2re h2im h3re h3im
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
