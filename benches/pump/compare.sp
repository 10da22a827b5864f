Pump bench, comparisons from one start point
.include "@HEADER@"
.include "@NETLIST@"
.param tdf=@ERROR_A@ tclk=2n vic=@START@ vck={vdd} enl={vdd} prl=0
.include "@CORE@"
.include "@LOADS@"
.options method=trap reltol=1e-4

.control
set num_threads=1
save i(vmeas) v(ref_in) v(fb) v(vctrl) i(vsupd) i(vsupc)

* Compare at the first error
tran 10p 42n
meas tran qa integ i(vmeas) from=31n to=41n
meas tran ra when v(ref_in)=@VMID@ rise=4
meas tran fa when v(fb)=@VMID@ rise=4
let pa = fa - ra
set qa = $&qa
set pa = $&pa
echo "charge_a = $qa"
echo "phase_a = $pa"
destroy all

* Compare at the second error
* Every run finds its own operating point from the .ic lines, so the fb source is altered without
* a reset, which would parse the whole deck again.
alter vfbs pulse = [ @VCK@ 0 @DELAY_B@ 40p 40p 4.9n 10n ]
tran 10p 42n
meas tran qb integ i(vmeas) from=31n to=41n
meas tran rb when v(ref_in)=@VMID@ rise=4
meas tran fb when v(fb)=@VMID@ rise=4
let pb = fb - rb
set qb = $&qb
set pb = $&pb
echo "charge_b = $qb"
echo "phase_b = $pb"
destroy all

* Compare once more at the zero-charge point for the ripple and the power
* This run starts from a reset. Run on with the fb source altered instead, it moved the mid-rail
* offset at tt by 0.06 ps, where the first two runs moved under 0.002 ps against a fresh deck.
if @ZERO@ = 1
  let slope = ($qb - $qa)/($pb - $pa)
  let zero = @ERROR_A@ - $qa/slope
  set zero = $&zero
  alterparam tdf = $zero
  reset
  save i(vmeas) v(ref_in) v(fb) v(vctrl) i(vsupd) i(vsupc)
  tran 10p 42n
  meas tran qc integ i(vmeas) from=31n to=41n
  meas tran rc when v(ref_in)=@VMID@ rise=4
  meas tran fc when v(fb)=@VMID@ rise=4
  meas tran ipfd avg i(vsupd) from=31n to=41n
  meas tran icp avg i(vsupc) from=31n to=41n
  let pc = fc - rc
  let pfd_mw = -ipfd*@VDD@*1e3
  let cp_mw = -icp*@VDD@*1e3
  echo "charge_c = $&qc"
  echo "phase_c = $&pc"
  echo "pfd_mw = $&pfd_mw"
  echo "cp_mw = $&cp_mw"
  wrdata spur.txt v(vctrl)
end
.endc
.end
