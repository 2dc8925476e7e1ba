* transfer: the integrator with its detector, one frame each at 0 to 500 pA of radiation

* ---- supplies and references
Vdda vdda_s 0 PWL(0 0 10u {vdd})
Rdda vdda_s VDDA 1
Vddd vddd_s 0 PWL(0 0 10u {vddd})
Rddd vddd_s VDDD 1
Vref vref_s 0 PWL(0 0 10u 0.37)
Rref vref_s VREF 1k
* no test offset, VDET at VREF
Vdet vdet_s 0 PWL(0 0 10u 0.37)
Rdet vdet_s VDET 1k
* IBIAS, column stand-in
Ibias 0 IBIAS PWL(0 0 10u 1u)
Ribias IBIAS 0 1G
* CLK as in the pixel bench, 2 ns edges through 50 ohm
Vclk clk_s 0 PULSE(0 {vddd} 50u 2n 2n 10u 100u)
Rclk clk_s CLK 50

* ---- the pixel's analog path, no DAC and no logic
Xbias IBIAS ib_ota ib_dac irep VDDA 0 kaudet_bias
Xdet ANT VDET irep VDDA 0 kaudet_det
Xota VREF ANT OUT phi_r ib_ota VDDA VDDD 0 kaudet_ota
Xcfb ANT OUT phi_r VREF VDDD 0 kaudet_cfb
Xcmp OUT VREF cmpclk cmp VDDA 0 kaudet_cmp
Xnov CLK phi_r sclk cmpclk VDDD 0 kaudet_nov
* DAC reference diode stand-in, as in the det bench
Vdacr dac_s 0 {vdd-0.35}
Rdacr dac_s ib_dac 10k
* DAC output, a stand-in for every unit at the dump
XCdac ANT 0 cparasitic c=0.3p
* wire loads of ip/kaudet_pixel.sp
XWinn_shield ANT 0 cparasitic c=107.6f
XWinn_sub ANT 0 cparasitic c=3.3f
XWout OUT 0 cparasitic c=31.2f
XWvref VREF 0 cparasitic c=133f
XWphi phi_r 0 cparasitic c=34.7f
* loads, 0.5 pF on OUT, the logic's input on cmp and sclk
XCout OUT 0 cap_cmim w=18.26u l=18.26u
XLc cmp 0 cparasitic c=10f
XLs sclk 0 cparasitic c=10f

* ---- radiation, the EKV self-mixing current across the detector (as benches/pixel.sp)
* thesis "Design and realisation of a terahertz sensor", section 2.1.3
.param eta_det = 1.3
.param vth_det = 0.40
Vradk radk 0 0
* level, 0 to 1 of 500 pA, one frame each
* Each edge lies inside a reset phase. Frame 0 settles the start-up and is not read.
Vlev lev 0 PWL(0 0 255u 0 255.002u 0.2 355u 0.2 355.002u 0.4 455u 0.4 455.002u 0.6
+ 555u 0.6 555.002u 0.8 655u 0.8 655.002u 1)
* out of ANT into VDET, OUT rises
Brad ANT rad_m I = v(radk) * v(lev) * pow(exp(v(xrad)) / (1 + exp(v(xrad))), 2)
* ammeter, bench only
Vrad rad_m VDET 0
Bx xrad 0 V = (v(xdet.g) - v(VDET) - vth_det) / (2 * eta_det * 8.617e-5 * (temper + 273.15))
Rx xrad 0 1G
* the run's temperature, for the datasheet's U_T
Btemp temp_c 0 V = temper
Rtemp temp_c 0 1G

* ---- step limits, numerical, as in the pixel bench (doc/failures.md, 16, 42 and 44)
.include $ROOT/build/pixel/steps.inc

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(OUT) v(CLK) v(phi_r) v(VREF) v(ANT) v(lev) i(Vrad) v(xrad) v(xdet.g) v(VDET) v(temp_c)
* radiation amplitude for 500 pA at this run's V_GS, set in frame 0
stop when time > 140u
tran 20n 752u 0 1u
let xs = v(xrad)[length(time) - 1]
let fx = (exp(xs) / (1 + exp(xs)))^2
let ka = 500e-12 / fx
alter vradk dc = ka
echo "rad_x = $&xs"
echo "rad_k = $&ka"
* detector at its bias in frame 0, from the kit's model (the datasheet's responsivity and NEP)
let n = length(time) - 1
let vgs_det = v(xdet.g)[n] - v(VDET)[n]
let vds_det_mv = (v(ANT)[n] - v(VDET)[n])*1000
echo "vgs_det = $&vgs_det"
echo "vds_det_mv = $&vds_det_mv"
let temp_c = v(temp_c)[n]
echo "temp_c = $&temp_c"
* PSP's own threshold, channel conductance, W/L times mobility, oxide capacitance
let vth_kit = @n.xdet.xmd.nsg13_lv_nmos[vth]
let rdet_kit_mohm = 1e-6 / @n.xdet.xmd.nsg13_lv_nmos[gds]
let betn_kit = @n.xdet.xmd.nsg13_lv_nmos[lp_betn]
let cox_kit_ff = @n.xdet.xmd.nsg13_lv_nmos[lp_cox]*1e15
let weff_um = @n.xdet.xmd.nsg13_lv_nmos[weff]*1e6
let leff_um = @n.xdet.xmd.nsg13_lv_nmos[leff]*1e6
echo "vth_kit = $&vth_kit"
echo "rdet_kit_mohm = $&rdet_kit_mohm"
echo "betn_kit = $&betn_kit"
echo "cox_kit_ff = $&cox_kit_ff"
echo "weff_um = $&weff_um"
echo "leff_um = $&leff_um"
delete all
resume
wrdata transfer.dat v(OUT) v(CLK) v(phi_r) v(VREF) v(ANT) v(lev) i(Vrad)
.endc
.end
