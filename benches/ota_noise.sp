* ota_noise
* ota_noise: kaudet_ota input-referred noise, .noise in unity feedback (OUT tied to INN).
* e_n averaged over 100 Hz to 5.6 kHz = inoise_total / sqrt(5500 Hz), flicker included.
* VREF 0.375 V through 1 kohm (its 4 nV/rtHz is included), IBIAS 1 uA bench sink.
.option sparse
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 dc 0.375 ac 1
Rref vr inp 1k
Ib ibias 0 dc 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
Vfb out inn 0
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
op
noise v(out) vref dec 50 100 5.6k
setplot noise1
let a = inoise_spectrum[0]*1e9
let c = inoise_spectrum[length(inoise_spectrum)-1]*1e9
echo "en100_nv = $&a"
echo "en5k6_nv = $&c"
setplot noise2
let en = inoise_total/sqrt(5500)*1e9
echo "en_nv = $&en"
.endc
.end
