* ota_leak: static current that kaudet_ota draws from (or pushes into) its inn pin, at the
* integrator's operating point (unity feedback through a 0 V ammeter, OUT = INN = VREF).
* gmin 1e-15 so that picoamperes are not hidden. IBIAS: 1 uA bench sink.
.option gmin=1e-15
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 0.375
Rref vr inp 1k
Ib ibias 0 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
Vam out inn 0
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
op
* i(vam): current from out through the ammeter into inn = the current the OTA's inn pin sinks
let iinn = abs(i(vam))*1e12
let iinns = i(vam)*1e12
let iinp = abs(i(vref))*1e12
echo "iinn_pa = $&iinn"
echo "iinn_signed_pa = $&iinns"
echo "iinp_pa = $&iinp"
show n.xota.xmp1.nsg13_lv_pmos : igs igd igb vgs vds vth ids
.endc
.end
