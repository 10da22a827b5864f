Gopril model filter values
.include "@HEADER@"
.include "@NETLIST@"

* resistors: 1 V at vctrl, the other ports held at 0 V
vra ra 0 dc 1
vrb rb 0 dc 0
vrc rc 0 dc 0
xra ra rb rc 0 lpf

* capacitors: one port driven at a time, the others held at 0 V
vca ca 0 dc 0 ac 1
vcb cb 0 dc 0
vcc cc 0 dc 0
xca cb ca cc 0 lpf
vda da 0 dc 0 ac 1
vdb db 0 dc 0
vdc dc 0 dc 0
xda da db dc 0 lpf
vea ea 0 dc 0 ac 1
veb eb 0 dc 0
vec ec 0 dc 0
xea eb ec ea 0 lpf

.control
set num_threads=1
op
let ir = i(vrb)
let ir3 = i(vrc)
echo filter_ir = $&ir
echo filter_ir3 = $&ir3
ac lin 1 @FREQ@ @FREQ@
let y1 = imag(i(vca))
let y2 = imag(i(vda))
let y3 = imag(i(vea))
echo filter_y1 = $&y1
echo filter_y2 = $&y2
echo filter_y3 = $&y3
.endc

.end
