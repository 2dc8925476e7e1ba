* ota_leak: static current at kaudet_ota's inn pin, at the integrator's operating point
* gmin 1e-15, so that picoamperes are not hidden
.option gmin=1e-15
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 0.375
Rref vr inp 1k
Ib ibias 0 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
* unity feedback through an ammeter
Vam out inn 0
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
op
* i(vam), the current the inn pin sinks
let iinn = abs(i(vam))*1e12
let iinns = i(vam)*1e12
let iinp = abs(i(vref))*1e12
echo "iinn_pa = $&iinn"
echo "iinn_signed_pa = $&iinns"
echo "iinp_pa = $&iinp"
show n.xota.xmp1.nsg13_lv_pmos : igs igd igb vgs vds vth ids
.endc
.end
