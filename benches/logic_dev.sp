* logic_dev: the SAR logic's simulation view against a made-up dark current
.include $ROOT/ip/kaudet_logic.sp

Vdd vddd 0 {vddd}
Vclk clks 0 PULSE(0 {vddd} 20u 2n 2n 10u 100u)
Rclk clks clk 50
Cclk clk 0 20f
Xnov clk phi sclk cmpclk vddd 0 kaudet_nov
Cphi phi 0 40f

* RST_N through 1 kohm, released 130 us into each 1000 us case
* case 5 resets again mid-search, at 5450 to 5470 us
Vrst rsts 0 PWL(0 0 130u 0 130.002u {vddd} 1000u {vddd} 1000.002u 0 1130u 0 1130.002u {vddd}
+ 2000u {vddd} 2000.002u 0 2130u 0 2130.002u {vddd} 3000u {vddd} 3000.002u 0 3130u 0 3130.002u {vddd}
+ 4000u {vddd} 4000.002u 0 4130u 0 4130.002u {vddd} 5000u {vddd} 5000.002u 0 5130u 0 5130.002u {vddd}
+ 5450u {vddd} 5450.002u 0 5470u 0 5470.002u {vddd})
Rrst rsts rst_n 1k

* target dark current T, 1 V a LSB, changed while RST_N is low
Vt vt 0 PWL(0 13.3 1050u 13.3 1050.1u -20.7 2050u -20.7 2050.1u 45 3050u 45 3050.1u -45
+ 4050u -45 4050.1u 0.2 5050u 0.2 5050.1u 25.6)
* the DAC's current in LSB
Bdac vdac 0 V = (16*v(sp4)+8*v(sp3)+4*v(sp2)+2*v(sp1)+v(sp0)+0.5*v(sph)
+ -16*v(sn4)-8*v(sn3)-4*v(sn2)-2*v(sn1)-v(sn0)-0.5*v(snh))/v(vddd)
* cmp = 1 while T exceeds the DAC
* tanh over 0.05 LSB, so that the solver meets no discontinuity
Bcmp cmpr 0 V = v(vddd)*(0.5 + 0.5*tanh(40*(v(vt) - v(vdac))))
* 1 us filter, settled long before the next SCLK edge
Rcmp cmpr cmp 20k
Ccmp cmp 0 50p

Xlogic sclk rst_n cmp sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh done sat
+ code5 code4 code3 code2 code1 code0 vddd 0 kaudet_logic
* 10 fF on every output
Cl1 sp4 0 10f
Cl2 sp3 0 10f
Cl3 sp2 0 10f
Cl4 sp1 0 10f
Cl5 sp0 0 10f
Cl6 sph 0 10f
Cl7 sn4 0 10f
Cl8 sn3 0 10f
Cl9 sn2 0 10f
Cl10 sn1 0 10f
Cl11 sn0 0 10f
Cl12 snh 0 10f
Cl13 done 0 10f
Cl14 sat 0 10f
Cl15 code5 0 10f
Cl16 code4 0 10f
Cl17 code3 0 10f
Cl18 code2 0 10f
Cl19 code1 0 10f
Cl20 code0 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save sclk rst_n cmp done sat code5 code4 code3 code2 code1 code0 vdac vt sp4 sn4 sph snh vddd
tran 50n 6200u 0 0.5u
meas tran vh find v(vddd) at=10u
let th = vh/2
let nfail = 0
let ncase = 6
let k = 0
* expected sign, magnitude and sat a case
let esign = 0*vector(6)
let emag = 0*vector(6)
let esat = 0*vector(6)
let esign[0] = 1
let emag[0] = 13
let esign[1] = 0
let emag[1] = 20
let esign[2] = 1
let emag[2] = 31
let esat[2] = 1
let esign[3] = 0
let emag[3] = 31
let esat[3] = 1
let esign[4] = 1
let emag[4] = 0
let esign[5] = 1
let emag[5] = 25
let tdmax = 0
while k < ncase
  let t0 = k*1000u
  let tc = t0 + 950u
  let trel = t0 + 130u
  if k = 5
    let trel = t0 + 470u
    let tc = t0 + 1150u
  end
  let tcv = tc
  meas tran vs find v(code5) at=$&tcv
  meas tran v4 find v(code4) at=$&tcv
  meas tran v3 find v(code3) at=$&tcv
  meas tran v2 find v(code2) at=$&tcv
  meas tran v1 find v(code1) at=$&tcv
  meas tran v0 find v(code0) at=$&tcv
  meas tran vd find v(done) at=$&tcv
  meas tran vst find v(sat) at=$&tcv
  meas tran vdac_end find v(vdac) at=$&tcv
  let sg = vs gt th
  let mg = 16*(v4 gt th) + 8*(v3 gt th) + 4*(v2 gt th) + 2*(v1 gt th) + (v0 gt th)
  let dn = vd gt th
  let st = vst gt th
  let tfrom = trel
  meas tran tdone when v(done)=th rise=1 from=$&tfrom
  let tdone_us = (tdone - trel)*1e6
  let tdmax = tdmax gt tdone_us ? tdmax : tdone_us
  let bad = (sg ne esign[k]) + (mg ne emag[k]) + (dn ne 1) + (st ne esat[k])
  let nfail = nfail + (bad gt 0)
  echo "case $&k: sign $&sg mag $&mg done $&dn sat $&st dac_lsb $&vdac_end t_done_after_release_us $&tdone_us bad $&bad"
  let k = k + 1
end
* DONE low and the DAC off while RST_N is low
meas tran vd_rst find v(done) at=1100u
meas tran dac_rst find v(vdac) at=1100u
meas tran dac_mid find v(vdac) at=5460u
meas tran dac_before find v(vdac) at=5440u
let rst_ok = (vd_rst lt th) * (abs(dac_rst) lt 0.01) * (abs(dac_mid) lt 0.01) * (abs(dac_before) gt 0.4)
echo "dac_before_mid_reset = $&dac_before"
echo "failures = $&nfail"
echo "reset_ok = $&rst_ok"
echo "t_done_max_us = $&tdmax"
.endc
.end
