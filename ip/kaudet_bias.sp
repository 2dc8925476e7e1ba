* kaudet_bias: IBIAS mirrored to the OTA, the DAC and the detector replica
.subckt kaudet_bias IBIAS ib_ota ib_dac irep VDDA VSS
* one element size throughout, so ratios hold over corners
* IBIAS diode, four elements, IC about 10
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib_ota, 1:1, 1 uA
XMN1 ib_ota IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib_dac, 2:1, 2 uA
* The DAC's gate diodes need 2 uA to charge their gates (tens of pF) within 50 us of a 1 us
* supply ramp. At 25 nA the DAC was still off 150 us after it.
XMD1 ib_dac IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* irep, ten in series, 25 nA
XMR1 nr1 IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 nr2 IBIAS nr1 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 nr3 IBIAS nr2 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 nr4 IBIAS nr3 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5 nr5 IBIAS nr4 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR6 nr6 IBIAS nr5 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR7 nr7 IBIAS nr6 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR8 nr8 IBIAS nr7 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR9 nr9 IBIAS nr8 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR10 irep IBIAS nr9 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kaudet_bias
