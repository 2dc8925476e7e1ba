* ota_noise: kaudet_ota input-referred noise in unity feedback
.option sparse
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr 0 dc 0.375 ac 1
* its 4 nV/rtHz included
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
* e_n averaged over the band, flicker included
let en = inoise_total/sqrt(5500)*1e9
echo "en_nv = $&en"
.endc
.end
