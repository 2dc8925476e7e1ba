* pixel bench: the whole circuit on transistors (architecture section 5)

* ---- supplies and references
Vdda vdda_s 0 PWL(0 0 10u {vdd})
Rdda vdda_s VDDA 1
Vddd vddd_s 0 PWL(0 0 10u {vddd})
Rddd vddd_s VDDD 1
Vref vref_s 0 PWL(0 0 10u 0.37)
Rref vref_s VREF 1k
* test offsets across the detector, +1.5 mV, -1.5 mV, -1.0 mV
* The third keeps the second's polarity, a drift (second review, case 1).
Vdet vdet_s 0 PWL(0 0 10u 0.3715 955u 0.3715 955.002u 0.3685 1952u 0.3685 1952.002u 0.369)
Rdet vdet_s VDET 1k
* IBIAS, column stand-in, ramped with the supply
Ibias 0 IBIAS PWL(0 0 10u 1u)
Ribias IBIAS 0 1G
* CLK, 2 ns edges through 50 ohm
Vclk clk_s 0 PULSE(0 {vddd} 50u 2n 2n 10u 100u)
Rclk clk_s CLK 50
* RST_N, released just after an SCLK edge (R4)
* The last pulse is short and ends just before CLK rises.
Vrst rst_s 0 PWL(0 0 52u 0 52.002u {vddd} 955u {vddd} 955.002u 0 1052u 0 1052.002u {vddd}
+ 2045u {vddd} 2045.002u 0 2049.9u 0 2049.902u {vddd})
Rrst rst_s RST_N 50

* ---- the pixel
.include ip/kaudet_pixel.sp
.include ip/kaudet_logic.sp
Xpix VDDA VDDD 0 VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 kaudet_pixel

* ---- loads, 0.5 pF on OUT, 10 fF a digital output
XCout OUT 0 cap_cmim w=18.26u l=18.26u
XLd DONE 0 cparasitic c=10f
XLs SAT 0 cparasitic c=10f
XL5 CODE5 0 cparasitic c=10f
XL4 CODE4 0 cparasitic c=10f
XL3 CODE3 0 cparasitic c=10f
XL2 CODE2 0 cparasitic c=10f
XL1 CODE1 0 cparasitic c=10f
XL0 CODE0 0 cparasitic c=10f

* ---- R_det at this corner, the det bench's fixture at +0.5 and -0.5 mV
* side circuits, joined to nothing of the pixel
* R_det = 1 mV over the difference of their ANT currents
Vrd_dd rd_dd 0 {vdd}
Vrd_ref rd_ref 0 0.37
Vrd_ota rd_ota_s 0 {vdd-0.5}
Vrd_dac rd_dac_s 0 {vdd-0.35}
Vrdp rdp_ant rd_ref 0.5m
Ird_p rd_dd rdp_ib 1u
Rrd_op rd_ota_s rdp_ibo 10k
Rrd_dp rd_dac_s rdp_ibd 10k
Xrd_bias_p rdp_ib rdp_ibo rdp_ibd rdp_irep rd_dd 0 kaudet_bias
Xrd_det_p rdp_ant rd_ref rdp_irep rd_dd 0 kaudet_det
Vrdn rdn_ant rd_ref -0.5m
Ird_n rd_dd rdn_ib 1u
Rrd_on rd_ota_s rdn_ibo 10k
Rrd_dn rd_dac_s rdn_ibd 10k
Xrd_bias_n rdn_ib rdn_ibo rdn_ibd rdn_irep rd_dd 0 kaudet_bias
Xrd_det_n rdn_ant rd_ref rdn_irep rd_dd 0 kaudet_det

* ---- radiation, the EKV self-mixing current across the detector
* thesis "Design and realisation of a terahertz sensor", section 2.1.3
* I_det = v(radk) [e^x / (1 + e^x)]^2, x = (V_GS - V_th) / (2 eta U_T)
.param eta_det = 1.3
.param vth_det = 0.40
Vradk radk 0 0
* radiation gate, two signal frames
* Each edge lies inside a reset, so the signal frame integrates it whole. The edge at 952 us
* comes after the comparator's read at 950 us and before RST_N falls at 955 us, so no
* calibration frame sees it.
Vradon radon 0 PWL(0 0 852u 0 852.002u 1 952u 1 952.002u 0 1852u 0 1852.002u 1 1952u 1 1952.002u 0)
* out of ANT into VDET, OUT rises
Brad ANT VDET I = v(radk) * v(radon) * pow(exp(v(xrad)) / (1 + exp(v(xrad))), 2)
Bx xrad 0 V = (v(xpix.xdet.g) - v(VDET) - vth_det) / (2 * eta_det * 8.617e-5 * (temper + 273.15))
Rx xrad 0 1G

* ---- step limits, numerical, no node of the pixel
* We force short steps after each CLK rising edge, where the comparator regenerates, and
* around PHI_R's rise, where it is precharged, because a long step there makes ngspice stop
* (doc/failures.md, 16, 42 and 44). scripts/gen_steps.py writes them.
.include $ROOT/build/pixel/steps.inc

* KLU and a 1 us maximum step took 21.5 min down to 14.1 at tt on a1bd983's extracted core,
* every figure within 0.01 mV of the 200 ns run (doc/failures.md, 38).
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(OUT) v(CLK) v(RST_N) v(DONE) v(SAT) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(xpix.sclk) v(VDDA) v(VDET) v(VREF) v(ANT) i(Vdda) v(xrad) v(radon)
+ i(Vref) i(Vdet) i(Vrdp) i(Vrdn)
* radiation amplitude for 500 pA at this run's V_GS, set before each signal frame
stop when time > 849u
tran 20n 2760u 0 1u
let xs = v(xrad)[length(time) - 1]
let fx = (exp(xs) / (1 + exp(xs)))^2
let ka = 500e-12 / fx
alter vradk dc = ka
echo "rad_x1 = $&xs"
delete all
stop when time > 1849u
resume
let xs2 = v(xrad)[length(time) - 1]
let fx2 = (exp(xs2) / (1 + exp(xs2)))^2
let ka2 = 500e-12 / fx2
alter vradk dc = ka2
echo "rad_x2 = $&xs2"
delete all
resume
* rad_k1 and rad_k2 are v(radk), k_n W V_rf^2 / (4 eta L)
* The bench prints no antenna power. One follows as P_rf = V_rf^2 / (2 * 50 ohm).
wrdata pixel.dat v(OUT) v(CLK) v(RST_N) v(DONE) v(SAT) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(xpix.sclk) v(VDDA) v(VDET) v(VREF) v(ANT) i(Vdda) v(radon)
+ i(Vref) i(Vdet) i(Vrdp) i(Vrdn)
echo "rad_k1 = $&ka"
echo "rad_k2 = $&ka2"
.endc
.end
