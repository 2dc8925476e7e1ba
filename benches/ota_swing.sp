* ota_swing: kaudet_ota output range, open loop
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vn inn 0 0.375
* inp swept 5 mV either side of inn
Vp inp 0 0.375
Ib ibias 0 1u
Xota inp inn out 0 ibias vdda vddd 0 kaudet_ota
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
dc vp 0.370 0.380 5u
* range edges where the gain falls to 80 dB
let g = abs(deriv(v(out)))
meas dc vout_lo find v(out) when g=10000 cross=1
meas dc vout_hi find v(out) when g=10000 cross=last
.endc
.end
