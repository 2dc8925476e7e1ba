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

* ---- wire loads between the cells (review R21), from the floorplan in README.md
* Until the pixel is drawn whole. Per um from Magic on the kit's Metal3, 0.2 um tracks at
* 0.6 um pitch: 0.105 fF to each VSS shield beside, 0.036 fF to the substrate on an open
* side, 0.006 fF with shields on both sides. Past a shield Magic finds no coupling, so every
* neighbour of these nets is a VSS track and every load goes to VSS.
* INN bus under the row, detector to the DAC's pin, 514 um
* two VSS shields, 0.209 fF/um
XWinn_shield ANT VSS cparasitic c=107.6f
* substrate, 0.006 fF/um
XWinn_sub ANT VSS cparasitic c=3.3f
* OUT, OTA top edge to Cf's top edge and the comparator, 222 um at 0.141 fF/um
XWout OUT VSS cparasitic c=31.2f
* VREF beside OUT, on to the OTA and the DAC's dump, 947 um at 0.141 fF/um
XWvref VREF VSS cparasitic c=133f
* PHI_R from the delay cell above the OTA to the OTA and Cf, 247 um at 0.141 fF/um
XWphi phi_r VSS cparasitic c=34.7f
* switch lines, logic above the DAC to its top edge, 20 um each at 0.141 fF/um
XWsp4 sp4 VSS cparasitic c=2.8f
XWsp3 sp3 VSS cparasitic c=2.8f
XWsp2 sp2 VSS cparasitic c=2.8f
XWsp1 sp1 VSS cparasitic c=2.8f
XWsp0 sp0 VSS cparasitic c=2.8f
XWsph sph VSS cparasitic c=2.8f
XWsn4 sn4 VSS cparasitic c=2.8f
XWsn3 sn3 VSS cparasitic c=2.8f
XWsn2 sn2 VSS cparasitic c=2.8f
XWsn1 sn1 VSS cparasitic c=2.8f
XWsn0 sn0 VSS cparasitic c=2.8f
XWsnh snh VSS cparasitic c=2.8f
.ends kaudet_pixel
