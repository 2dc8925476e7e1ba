* ota_ac: kaudet_ota open-loop gain, GBW, systematic offset and supply current
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 dc 0.375 ac 1
Rref vr inp 1k
* kaudet_bias stand-in
Ib ibias 0 dc 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
* unity feedback at DC, INN grounded for AC
Lfb out inn 1e9
Cac inn 0 1
* load, 0.5 pF, Cf and the comparator
XCL out 0 cap_cmim w=18.2u l=18.2u
XCF out 0 cap_cmim w=8.1u l=8.1u
XCC out 0 cap_cmim w=3.6u l=3.6u
.control
set num_threads=1
op
let idd = -i(vdd)*1e6
let vos = (v(out)-v(inp))*1e3
echo "idd_ua = $&idd"
echo "vos_sys_mv = $&vos"
print v(inp) v(out) v(xota.tail) v(xota.fa) v(xota.fb) v(xota.o1) v(xota.o1s) v(xota.pm) v(xota.sa) v(xota.sb) v(xota.nb) v(xota.ncas) v(ibias)
ac dec 20 0.1 1e9
let a = v(out)/v(inp)
let adb = db(a)
let ph = 180*cph(a)/pi
meas ac a0_db find adb at=0.1
meas ac gbw_hz when adb=0
meas ac ph_ugf find ph when adb=0
let pmol = ph_ugf+180
echo "pm_ol_deg = $&pmol"
echo "a0_db = $&a0_db"
echo "gbw_hz = $&gbw_hz"
.endc
.end
