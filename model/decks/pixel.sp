* model agreement deck: the whole pixel on transistors, one calibration per polarity and a dark frame after each DONE
* Sources, loads and step limits are the pixel bench's (benches/pixel.sp), without its radiation,
* signal frames and R_det fixture. Calibration 1 at VDET = VREF + 1.5 mV from the release at
* 52 us (DONE near 750 us, dark frame to 850 us); RST_N low from 851 to 855 us while VDET moves
* to VREF - 1.5 mV inside the reset; calibration 2 (DONE near 1550 us, dark frame to 1650 us).

Vdda vdda_s 0 PWL(0 0 10u {vdd})
Rdda vdda_s VDDA 1
Vddd vddd_s 0 PWL(0 0 10u {vddd})
Rddd vddd_s VDDD 1
Vref vref_s 0 PWL(0 0 10u 0.37)
Rref vref_s VREF 1k
Vdet vdet_s 0 PWL(0 0 10u __VDET_1__ 852u __VDET_1__ 852.002u __VDET_2__)
Rdet vdet_s VDET 1k
Ibias 0 IBIAS PWL(0 0 10u 1u)
Ribias IBIAS 0 1G
Vclk clk_s 0 PULSE(0 {vddd} 50u 2n 2n 10u 100u)
Rclk clk_s CLK 50
* released at 52 us and at 855 us, each well after an SCLK edge (review R4)
Vrst rst_s 0 PWL(0 0 52u 0 52.002u {vddd} 851u {vddd} 851.002u 0 855u 0 855.002u {vddd})
Rrst rst_s RST_N 50

.include __PIXEL__
.include __LOGIC__
Xpix VDDA VDDD 0 VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 kaudet_pixel

XCout OUT 0 cap_cmim w=18.26u l=18.26u
XLd DONE 0 cparasitic c=10f
XLs SAT 0 cparasitic c=10f
XL5 CODE5 0 cparasitic c=10f
XL4 CODE4 0 cparasitic c=10f
XL3 CODE3 0 cparasitic c=10f
XL2 CODE2 0 cparasitic c=10f
XL1 CODE1 0 cparasitic c=10f
XL0 CODE0 0 cparasitic c=10f

* step limits of the pixel bench (scripts/gen_steps.py)
.include __STEPS__

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(OUT) v(CLK) v(RST_N) v(DONE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(VDDA) v(VREF) v(VDET) v(ANT)
tran 20n __T_END__ 0 1u
wrdata pixel.dat v(OUT) v(CLK) v(RST_N) v(DONE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xpix.phi_r) v(VDDA) v(VREF) v(VDET) v(ANT)
.endc
.end
