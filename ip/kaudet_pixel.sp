* kaudet_pixel: one KAUDET readout pixel, the top level
.subckt kaudet_pixel VDDA VDDD VSS VREF VDET IBIAS CLK RST_N ANT OUT DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* bias
Xbias IBIAS ib_ota ib_dac irep VDDA VSS kaudet_bias
* detector, drain on ANT
Xdet ANT VDET irep VDDA VSS kaudet_det
* integrator, OTA and feedback
Xota VREF ANT OUT phi_r ib_ota VDDA VDDD VSS kaudet_ota
Xcfb ANT OUT phi_r VREF VDDD VSS kaudet_cfb
* cancelling DAC, dump on VREF
Xdac ANT VREF ib_dac IBIAS sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh VDDA VDDD VSS kaudet_dac
* comparator, OUT against VREF
Xcmp OUT VREF cmpclk cmp VDDA VSS kaudet_cmp
* delay cell, PHI_R, SCLK and cmpclk (R19)
Xnov CLK phi_r sclk cmpclk VDDD VSS kaudet_nov
* SAR logic and its kit buffers
Xlogic sclk RST_N cmp sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh DONE SAT
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDD VSS kaudet_logic

* ---- wire loads between the cells (R21)
* Estimated from the floorplan in README.md until the pixel is drawn whole (design notes).
* Every neighbour of these nets is a VSS track, so every load goes to VSS.
* INN, detector to the DAC's pin, 514 um
* two VSS shields, 0.209 fF/um
XWinn_shield ANT VSS cparasitic c=107.6f
* substrate, 0.006 fF/um
XWinn_sub ANT VSS cparasitic c=3.3f
* OUT to Cf and the comparator, 222 um at 0.141 fF/um
XWout OUT VSS cparasitic c=31.2f
* VREF to the OTA and the dump, 947 um at 0.141 fF/um
XWvref VREF VSS cparasitic c=133f
* PHI_R to the OTA and Cf, 247 um at 0.141 fF/um
XWphi phi_r VSS cparasitic c=34.7f
* switch lines, 20 um each at 0.141 fF/um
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
