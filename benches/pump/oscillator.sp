Pump bench, oscillator gain
.include "@HEADER@"
.include "@NETLIST@"
.param vtune=@VLOW@
.include "@OSCILLATOR@"
.options method=trap reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)

* Count the tank 0.1 V below mid-rail
* A 6 ps step gives 50 points a tank cycle at 3.3 GHz.
tran 6p 10n 0 6p
let vdif = v(outp) - v(outn)
meas tran tfirst when vdif=0 rise=1 td=3.5n
meas tran tlast when vdif=0 rise=12 td=3.5n
let flo = 11/(tlast - tfirst)*1e-9
set flo = $&flo
echo "oscillator at @VLOW@ V: $flo GHz"
destroy all

* Count it again 0.1 V above mid-rail
* The second run starts from a reset, because one that followed the first without it read 24 MHz
* high at 1.0 V and tt (3.2406 against 3.2169 GHz).
alterparam vtune = @VHIGH@
reset
save v(outp) v(outn)
tran 6p 10n 0 6p
let vdif = v(outp) - v(outn)
meas tran tfirst when vdif=0 rise=1 td=3.5n
meas tran tlast when vdif=0 rise=12 td=3.5n
meas tran swing pp vdif from=9n to=10n
let fhi = 11/(tlast - tfirst)*1e-9
set fhi = $&fhi
echo "oscillator at @VHIGH@ V: $fhi GHz, $&swing V peak to peak at 10 ns"
let kvco_mhz_v = ($fhi - $flo)/0.2*1e3
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "osc_swing_v = $&swing"
.endc
.end
