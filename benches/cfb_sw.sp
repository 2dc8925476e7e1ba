* cfb_sw: the reset switch's R_on, off leakage and pedestal
* gmin 1e-15, so that pA leakage is not hidden
.option gmin=1e-15 method=gear reltol=1e-4
.include $ROOT/ip/kaudet_cmp.sp
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* --- A, R_on, phi high, out = inn + 10 mV
Vra_i ra_i 0 0.375
Vra_o ra_o 0 0.385
Vra_r ra_r 0 0.375
XA ra_i ra_o vddd ra_r vddd 0 kaudet_cfb
* --- B, off leakage, phi low, out = inn + 0.5 V
Vlb_i lb_i 0 0.375
Vlb_o lb_o 0 0.875
Vlb_r lb_r 0 0.375
XB lb_i lb_o 0 lb_r vddd 0 kaudet_cfb
* --- C, pedestal with the OTA in the loop
Vref vr0 0 0.375
Rref vr0 vref 1k
Vdet vdet 0 0.375
Ib ibias 0 1u
* PHI_R, 2 ns edges through 50 ohm
Vphi phi0 0 PULSE(0 {vddd} 0 2n 2n 10u 100u)
Rphi phi0 phi 50
Xota vref inn out phi ibias vdda vddd 0 kaudet_ota
Xcfb inn out phi vref vddd 0 kaudet_cfb
* detector stand-in, 4 Mohm
XRdet inn vdet 0 rhigh w=0.5u l=135u b=9
* DAC output
XCdac inn 0 cparasitic c=0.3p
* 0.5 pF load and the comparator, clock low
XCL out 0 cap_cmim w=18.2u l=18.2u
Xcmp out vref 0 q vdda 0 kaudet_cmp
.control
set num_threads=1
op
let ron = 0.01/abs(i(vra_o))/1000
let ileak = -i(vlb_i)*1e12
let ileako = i(vlb_o)*1e12
show n : igs igd igb ijs ijd ids
echo "ron_kohm = $&ron"
echo "ileak_pa = $&ileak"
echo "ileak_out_pa = $&ileako"
* pedestal, OUT at 13 us less OUT before phi falls at 10 us
* We take out the drift that the static INN current drives, as its slope over 13 to 15 us.
tran 2n 16u
meas tran v0 find v(out) at=9.99u
meas tran va find v(out) at=13u
meas tran vb find v(out) at=15u
let slope = (vb-va)/2u
let ped = (va - slope*(13u-10u) - v0)*1000
echo "pedestal_mv = $&ped"
let slp = slope*1e-3
echo "drift_mv_per_us = $&slp"
meas tran vinn0 find v(inn) at=9.99u
let vos = (vinn0-0.375)*1000
echo "vinn_reset_mv = $&vos"
.endc
.end
