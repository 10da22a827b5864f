Pump bench, static currents and filter resistor
.include "@HEADER@"
.include "@NETLIST@"
.include "@STATIC@"
.options method=trap reltol=1e-4

.control
set num_threads=1

* Read the supply and the filter resistor
op
let vmid = v(vdd)/2
set vmid = $&vmid
let vlo = vmid - 0.45
set vlo = $&vlo
let vhi = vmid + 0.45
set vhi = $&vhi
let rf = 1/(-i(vr1))
set rf = $&rf
echo "r_filter_ohm = $rf"

* Measure static pump currents at the window ends and mid-rail
dc vst $vlo $vhi 0.45
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
let rup = iup[1]*1e-6*$rf
let rdn = idn[1]*1e-6*$rf
let icp_r_v = (rup + rdn)/2
let icp_up_lo_ua = iup[0]
let icp_up_ua = iup[1]
let icp_up_hi_ua = iup[2]
let icp_dn_lo_ua = idn[0]
let icp_dn_ua = idn[1]
let icp_dn_hi_ua = idn[2]
echo "icp_up_lo_ua = $&icp_up_lo_ua"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_up_hi_ua = $&icp_up_hi_ua"
echo "icp_dn_lo_ua = $&icp_dn_lo_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_dn_hi_ua = $&icp_dn_hi_ua"
echo "icp_r_v = $&icp_r_v"
.endc
.end
