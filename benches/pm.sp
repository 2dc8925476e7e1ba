* pm: the integrator's loop gain broken at OUT, integrating and in reset
.include $ROOT/ip/kaudet_cmp.sp
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr0 0 0.375
Vdet vdet 0 0.375

* ---- integrating, PHI_R low
Rref1 vr0 vref1 1k
Ib1 ibias1 0 1u
Xota1 vref1 inn1 x1 0 ibias1 vdda vddd 0 kaudet_ota
* break at OUT, Tian's double injection
Vi1 y1 x1 dc 0 ac 1
Ii1 0 x1 dc 0 ac 0
Xcfb1 inn1 y1 0 vref1 vddd 0 kaudet_cfb
* DC point, bench inductor, open above 1 Hz
Ldc1 y1 inn1 1e9
* detector stand-in, ~4 Mohm
XRdet1 inn1 vdet 0 rhigh w=0.5u l=135u b=9
* DAC output
XCdac1 inn1 0 cparasitic c=0.3p
* 0.5 pF load and the comparator, precharged (clock low) as it is while integrating
XCL1 y1 0 cap_cmim w=18.2u l=18.2u
Xcmp1 y1 vref1 0 q1 vdda 0 kaudet_cmp

* ---- reset, PHI_R high
Rref2 vr0 vref2 1k
Ib2 ibias2 0 1u
Xota2 vref2 inn2 x2 vddd ibias2 vdda vddd 0 kaudet_ota
Vi2 y2 x2 dc 0 ac 1
Ii2 0 x2 dc 0 ac 0
Xcfb2 inn2 y2 vddd vref2 vddd 0 kaudet_cfb
XRdet2 inn2 vdet 0 rhigh w=0.5u l=135u b=9
XCdac2 inn2 0 cparasitic c=0.3p
XCL2 y2 0 cap_cmim w=18.2u l=18.2u
Xcmp2 y2 vref2 0 q2 vdda 0 kaudet_cmp

* ---- integrating, OUT at VREF + 0.45 V
Rref3 vr0 vref3 1k
Ib3 ibias3 0 1u
Xota3 vref3 inn3 x3 0 ibias3 vdda vddd 0 kaudet_ota
Vi3 y3 x3 dc 0 ac 1
Ii3 0 x3 dc 0 ac 0
Xcfb3 inn3 y3 0 vref3 vddd 0 kaudet_cfb
* OUT at the end of a signal frame
Ldc3 y3 sh3 1e9
Vsh3 sh3 inn3 0.45
XRdet3 inn3 vdet 0 rhigh w=0.5u l=135u b=9
XCdac3 inn3 0 cparasitic c=0.3p
XCL3 y3 0 cap_cmim w=18.2u l=18.2u
Xcmp3 y3 vref3 0 q3 vdda 0 kaudet_cmp

.control
set num_threads=1
op
ac dec 40 1 1e9
let tv1 = -v(x1)/v(y1)
let tv2 = -v(x2)/v(y2)
let tv3 = -v(x3)/v(y3)
* the OTA's own gain, inn to out, with its load in the integrating loop
let a1 = -v(x1)/v(inn1)
let a1db = db(a1)
* f/|Im(1/A)| is gm1/(2 pi Cc) wherever one pole dominates, whatever the DC gain
let gbw = frequency/abs(imag(1/a1))
alter @vi1[acmag] = 0
alter @vi2[acmag] = 0
alter @vi3[acmag] = 0
alter @ii1[acmag] = 1
alter @ii2[acmag] = 1
alter @ii3[acmag] = 1
ac dec 40 1 1e9
let ti1 = (1 + i(vi1))/(-i(vi1))
let ti2 = (1 + i(vi2))/(-i(vi2))
let ti3 = (1 + i(vi3))/(-i(vi3))
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let p1 = 180*ph(t1)/pi
let p2 = 180*ph(t2)/pi
let p3 = 180*ph(t3)/pi
* the last 0 dB crossing, as the detector keeps |T| near 1 below 100 Hz
meas ac ugf_int when m1=0 cross=last
meas ac ugf_rst when m2=0 cross=last
meas ac ph_int find p1 when m1=0 cross=last
meas ac ph_rst find p2 when m2=0 cross=last
meas ac ugf_hi when m3=0 cross=last
meas ac ph_hi find p3 when m3=0 cross=last
* meas prints ugf_int, ugf_rst, a0_db and fu_hz itself
meas ac a0_db find ac1.a1db at=1
* f_u at 5 kHz, in the frame's band and under the mirror's pole (R11)
meas ac fu_hz find ac1.gbw at=5e3
let pm_int_deg = 180 + ph_int
let pm_rst_deg = 180 + ph_rst
let pm_int_hi_deg = 180 + ph_hi
let pm_deg = pm_int_deg
let ugf_hz = ugf_int
if pm_rst_deg < pm_deg
  let pm_deg = pm_rst_deg
  let ugf_hz = ugf_rst
end
if pm_int_hi_deg < pm_deg
  let pm_deg = pm_int_hi_deg
  let ugf_hz = ugf_hi
end
* OUT's level in the third copy
let out_hi_mv = (op1.v(y3) - op1.v(vref3))*1000
echo "pm_deg = $&pm_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_int_hi_deg = $&pm_int_hi_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "out_hi_mv = $&out_hi_mv"
echo "ugf_hz = $&ugf_hz"
* loop gains for the datasheet's plot (scripts/datasheet_plots.py)
set wr_singlescale
set wr_vecnames
wrdata pm_loop.dat m1 p1 m2 p2 m3 p3
.endc
.end
