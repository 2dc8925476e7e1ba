* KAUDET pixel bench: the whole circuit on transistors, 2.8 ms (architecture section 5)
*
* Sequence (CLK rises at 50 us + k * 100 us, high 10 us; SCLK and PHI_R follow t_d later):
*   0-10 us     supplies, VREF and IBIAS ramp; RST_N low
*   52 us       RST_N released just after an SCLK edge (review R4), VDET = VREF + 1.5 mV
*               calibration 1: arm at 150 us, sign at 250 us, DONE at the 7th SCLK edge (~750 us)
*   ~760-850    dark frame 1;  ~860-950: signal frame 1 (500 pA from the radiation model)
*   955-1052    RST_N low; VDET = VREF - 1.5 mV; calibration 2, dark frame 2, signal frame 2
*   1952 us     VDET = VREF - 1.0 mV (same polarity, drifted: second review, case 1)
*   2045-2049.9 a short RST_N pulse that rises just before CLK rises; calibration 3, dark frame 3
* The figures come from scripts/pixel_figures.py, which reads pixel.dat written here.

* ---- supplies and references, each through a real source impedance ----
Vdda vdda_s 0 PWL(0 0 10u {vdd})
Rdda vdda_s VDDA 1
Vddd vddd_s 0 PWL(0 0 10u {vddd})
Rddd vddd_s VDDD 1
Vref vref_s 0 PWL(0 0 10u 0.37)
Rref vref_s VREF 1k
* test offset across the detector: +1.5 mV, then -1.5 mV at the second reset, then -1.0 mV
Vdet vdet_s 0 PWL(0 0 10u 0.3715 955u 0.3715 955.002u 0.3685 1952u 0.3685 1952.002u 0.369)
Rdet vdet_s VDET 1k
* IBIAS: 1 uA from the bench (column-shared in the product), ramped with the supply; 1 Gohm Norton
Ibias 0 IBIAS PWL(0 0 10u 1u)
Ribias IBIAS 0 1G
* clock: 100 us period, high 10 us, 2 ns edges, through 50 ohm
Vclk clk_s 0 PULSE(0 {vddd} 50u 2n 2n 10u 100u)
Rclk clk_s CLK 50
* active-low reset: released at 52 us, low 955-1052 us, short pulse 2045-2049.9 us
Vrst rst_s 0 PWL(0 0 52u 0 52.002u {vddd} 955u {vddd} 955.002u 0 1052u 0 1052.002u {vddd}
+ 2045u {vddd} 2045.002u 0 2049.9u 0 2049.902u {vddd})
Rrst rst_s RST_N 50

* ---- the pixel ----
.include ip/kaudet_pixel.sp
.include ip/kaudet_logic.sp
Xpix VDDA VDDD 0 VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 kaudet_pixel

* ---- loads: OUT drives 0.5 pF, each digital output 10 fF ----
XCout OUT 0 cap_cmim w=18.26u l=18.26u
XLd DONE 0 cparasitic c=10f
XLs SAT 0 cparasitic c=10f
XL5 CODE5 0 cparasitic c=10f
XL4 CODE4 0 cparasitic c=10f
XL3 CODE3 0 cparasitic c=10f
XL2 CODE2 0 cparasitic c=10f
XL1 CODE1 0 cparasitic c=10f
XL0 CODE0 0 cparasitic c=10f

* ---- radiation: the EKV self-mixing current across the detector (reference/detector-model.md) ----
* I_det = (k_n W / (4 eta L)) V_rf^2 [e^x / (1 + e^x)]^2, x = (V_GS - V_th) / (2 eta U_T), drawn out of
* ANT into VDET (OUT rises). v(radk) = (k_n W / (4 eta L)) V_rf^2 is set in .control so that the
* current is 500 pA at the detector's own V_GS in this run; v(radon) gates it onto the signal frames.
.param eta_det = 1.3
.param vth_det = 0.40
Vradk radk 0 0
Vradon radon 0 PWL(0 0 852u 0 852.002u 1 948u 1 948.002u 0 1852u 0 1852.002u 1 1948u 1 1948.002u 0)
Brad ANT VDET I = v(radk) * v(radon) * pow(exp(v(xrad)) / (1 + exp(v(xrad))), 2)
Bx xrad 0 V = (v(xpix.xdet.g) - v(VDET) - vth_det) / (2 * eta_det * 8.617e-5 * (temper + 273.15))
Rx xrad 0 1G

* ---- step limits (numerical, not part of the circuit) ----
* A PWL source on its own resistor with a corner every 0.5 ns just before and after the delay
* cell switches (t_d after each CLK edge) and every 1 ns while the comparator regenerates. It
* keeps ngspice's steps short where a step of tens of ns makes Newton's iteration fail, which
* the kit's OSDI models do not recover from (doc/failures.md, 16). Generated into build/pixel/
* by scripts/gen_steps.py (make build); the supply of the run picks the corner's file.
.if (vdd < 1.14)
.include $ROOT/build/pixel/steps_ss_cold.inc
.elseif (vdd > 1.26)
.include $ROOT/build/pixel/steps_ff_hot.inc
.else
.include $ROOT/build/pixel/steps_tt.inc
.endif

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(OUT) v(CLK) v(RST_N) v(DONE) v(SAT) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(xpix.sclk) v(VDDA) v(VDET) v(VREF) v(ANT) i(Vdda) v(xrad) v(radon)
* run to just before signal frame 1, set the radiation amplitude for 500 pA, and go on
stop when time > 849u
tran 20n 2760u 0 200n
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
* equivalent antenna power: V_rf^2 = v(radk) / (k_n W / (4 eta L)), P_rf = V_rf^2 / (2 * 50 ohm),
* with k_n = 300 uA/V^2 and the detector's W/L read from the cell (printed estimate, not a figure)
wrdata pixel.dat v(OUT) v(CLK) v(RST_N) v(DONE) v(SAT) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(xpix.sclk) v(VDDA) v(VDET) v(VREF) v(ANT) i(Vdda) v(radon)
echo "rad_k1 = $&ka"
echo "rad_k2 = $&ka2"
.endc
.end
