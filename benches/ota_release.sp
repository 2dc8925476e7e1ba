* ota_release: how far releasing the OTA's extra Cc moves the integrator's start
.option method=gear reltol=1e-4
.include $ROOT/ip/kaudet_cmp.sp
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr0 0 0.375
Vdet vdet 0 0.375
* PHI_R high 0 to 10 us and 100 to 110 us, 2 ns edges through 50 ohm
Vphi phi0 0 PULSE(0 {vddd} 0 2n 2n 10u 100u)
Rphi phi0 phi 50
* 1 nA in frame 1 drives OUT to the rail, for Cx's largest jump
* frame 2 dark
Isiga inna vdet PWL(0 0 10.1u 0 10.6u 1n 99.5u 1n 100u 0)
Isigb innb vdet PWL(0 0 10.1u 0 10.6u 1n 99.5u 1n 100u 0)

* ---- A, extra Cc switched by PHI_R as in the pixel
Rrefa vr0 vrefa 1k
Iba ibiasa 0 1u
Xotaa vrefa inna outa phi ibiasa vdda vddd 0 kaudet_ota
Xcfba inna outa phi vrefa vddd 0 kaudet_cfb
* detector stand-in, ~4 Mohm
XRdeta inna vdet 0 rhigh w=0.5u l=135u b=9
* DAC output
XCdaca inna 0 cparasitic c=0.3p
* 0.5 pF load and the comparator, clock low
XCLa outa 0 cap_cmim w=18.2u l=18.2u
Xcmpa outa vrefa 0 qa vdda 0 kaudet_cmp

* ---- B, extra Cc always in, no release
Rrefb vr0 vrefb 1k
Ibb ibiasb 0 1u
Xotab vrefb innb outb vddd ibiasb vdda vddd 0 kaudet_ota
Xcfbb innb outb phi vrefb vddd 0 kaudet_cfb
XRdetb innb vdet 0 rhigh w=0.5u l=135u b=9
XCdacb innb 0 cparasitic c=0.3p
XCLb outb 0 cap_cmim w=18.2u l=18.2u
Xcmpb outb vrefb 0 qb vdda 0 kaudet_cmp

.control
set num_threads=1
save outa outb
tran 5n 130u
* reset levels before and after the saturated frame
meas tran a_r1 find v(outa) at=9.9u
meas tran a_r2 find v(outa) at=109.9u
* frame 2 ramps, 10 and 20 us after the release
* B's slower loop leaves INN a little further from VREF, and the detector takes that back, so
* we compare the two ramps extrapolated to the release and not the raw levels.
meas tran a10 find v(outa) at=120u
meas tran b10 find v(outb) at=120u
meas tran a20 find v(outa) at=130u
meas tran b20 find v(outb) at=130u
let slope_a = (a20 - a10)/10u
let slope_b = (b20 - b10)/10u
let start_a = a10 - slope_a*10u
let start_b = b10 - slope_b*10u
let start_shift_mv = abs(start_a - start_b)*1e3
let reset_shift_mv = abs(a_r2 - a_r1)*1e3
let pedestal_mv = (start_a - a_r2)*1e3
echo "start_shift_mv = $&start_shift_mv"
echo "reset_shift_mv = $&reset_shift_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
