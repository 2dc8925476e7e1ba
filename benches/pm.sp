* pm: phase margin of the KAUDET integrator (kaudet_ota + kaudet_cfb), loop broken at OUT.
* Tian's double injection (Middlebrook's general result): a 0 V source Vi in series between
* the OTA output (x) and the OUT net (y), and a current source Ii into x; two .ac runs,
* one per injection.  Tv = -v(x)/v(y) (Vi on), Ti = i_x/i_y (Ii on),
* T = (Tv*Ti - 1)/(Tv + Ti + 2);  PM = 180 deg + phase(T) where |T| = 1.
* Two circuits:
*   integrating: phi low, switch open, beta ~ Cf/(Cf + C_INN); its DC point is held by a
*     1 GH bench inductor from OUT to INN (an open circuit above 1 Hz, no part of the pixel);
*   reset: phi high (VDDD), the T-switch closed: its R_on against Cf + C_INN.
* Stand-ins at INN for the detector and DAC: a kit rhigh of ~4 Mohm to VDET = VREF, and
* 0.3 pF cparasitic (DAC output). OUT load: 0.5 pF + 20 fF (comparator) cap_cmim.
* VREF 0.375 V through 1 kohm, IBIAS 1 uA bench sink (stands in for kaudet_bias).
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr0 0 0.375
Vdet vdet 0 0.375
* ---- integrating loop ----
Rref1 vr0 vref1 1k
Ib1 ibias1 0 1u
Xota1 vref1 inn1 x1 ibias1 vdda 0 kaudet_ota
Vi1 y1 x1 dc 0 ac 1
Ii1 0 x1 dc 0 ac 0
Xcfb1 inn1 y1 0 vref1 vddd 0 kaudet_cfb
Ldc1 y1 inn1 1e9
XRdet1 inn1 vdet 0 rhigh w=0.5u l=135u b=9
XCdac1 inn1 0 cparasitic c=0.3p
XCL1 y1 0 cap_cmim w=18.2u l=18.2u
XCcmp1 y1 0 cap_cmim w=3.6u l=3.6u
* ---- reset loop ----
Rref2 vr0 vref2 1k
Ib2 ibias2 0 1u
Xota2 vref2 inn2 x2 ibias2 vdda 0 kaudet_ota
Vi2 y2 x2 dc 0 ac 1
Ii2 0 x2 dc 0 ac 0
Xcfb2 inn2 y2 vddd vref2 vddd 0 kaudet_cfb
XRdet2 inn2 vdet 0 rhigh w=0.5u l=135u b=9
XCdac2 inn2 0 cparasitic c=0.3p
XCL2 y2 0 cap_cmim w=18.2u l=18.2u
XCcmp2 y2 0 cap_cmim w=3.6u l=3.6u
.control
set num_threads=1
op
ac dec 40 10 1e9
let tv1 = -v(x1)/v(y1)
let tv2 = -v(x2)/v(y2)
alter @vi1[acmag] = 0
alter @vi2[acmag] = 0
alter @ii1[acmag] = 1
alter @ii2[acmag] = 1
ac dec 40 10 1e9
let ti1 = (1 + i(vi1))/(-i(vi1))
let ti2 = (1 + i(vi2))/(-i(vi2))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let m1 = db(t1)
let m2 = db(t2)
let p1 = 180*ph(t1)/pi
let p2 = 180*ph(t2)/pi
meas ac t1_dc_db find m1 at=10
meas ac t2_dc_db find m2 at=10
* the last 0 dB crossing: below ~100 Hz the detector's 4 Mohm makes |T| hover near 1
meas ac ugf_int when m1=0 cross=last
meas ac ugf_rst when m2=0 cross=last
meas ac ph_int find p1 when m1=0 cross=last
meas ac ph_rst find p2 when m2=0 cross=last
let pm_int_deg = 180 + ph_int
let pm_rst_deg = 180 + ph_rst
if pm_int_deg < pm_rst_deg
  let pm_deg = pm_int_deg
  let ugf_hz = ugf_int
else
  let pm_deg = pm_rst_deg
  let ugf_hz = ugf_rst
end
echo "pm_deg = $&pm_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
