* kaudet_pixel: one KAUDET readout pixel, the top level (not a listed cell).
* Benches .include this file and ip/kaudet_logic.sp; signoff supplies the leaf cells.
* Pins (architecture section 3): VDDA VDDD VSS VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT CODE5..CODE0
*   ANT  = detector drain = integrator input (INN); the bench's radiation model injects between ANT and VDET.
*   CODE5 = sign (1: the DAC sources current into INN, 0: it sinks), CODE4..0 = magnitude.
.subckt kaudet_pixel VDDA VDDD VSS VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* bias: IBIAS (1 uA, bench) mirrored to the OTA reference, the DAC reference and the replica current
Xbias IBIAS ib_ota ib_dac irep VDDA VSS kaudet_bias
* detector nFET, drain = ANT, source = VDET, gate from the replica divider
Xdet ANT VDET irep VDDA VSS kaudet_det
* integrator: OTA with Cf and its reset switch between ANT (INN) and OUT
Xota VREF ANT OUT phi_r ib_ota VDDA VDDD VSS kaudet_ota
Xcfb ANT OUT phi_r VREF VDDD VSS kaudet_cfb
* cancelling DAC: steered units to ANT or to the VREF dump
Xdac ANT VREF ib_dac IBIAS sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh VDDA VDDD VSS kaudet_dac
* comparator: OUT against VREF, evaluates while cmpclk is high, SR latch holds the decision
Xcmp OUT VREF cmpclk cmp VDDA VSS kaudet_cmp
* non-overlap delay: CLK -> PHI_R (reset switch) and SCLK (logic clock), delayed by t_d;
* cmpclk is CLK while PHI_R is low (precharge at the start of the reset, R19)
Xnov CLK phi_r sclk cmpclk VDDD VSS kaudet_nov
* SAR logic (d_cosim of rtl/kaudet_sar.sv) and the kit standard cells that drive the DAC switches
Xlogic sclk RST_N cmp sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDD VSS kaudet_logic
.ends kaudet_pixel
