* kaudet_bias: the pixel's bias. IBIAS (1 uA from the bench) into an nMOS diode; nMOS mirror
* outputs sink the OTA's bias, the DAC's reference and the detector's replica current.
* All devices are one element, sg13_lv_nmos w=1u l=20u (W/L = 1/20), in parallel (diode, ib_ota)
* or in series (ib_dac, irep): series and parallel copies of one element keep the ratios
* free of Vth(L), corner and temperature. Long L in moderate/strong inversion (IC ~ 10, gm/I ~ 8 /V)
* keeps the relative flicker noise of the 25 nA outputs low (it scales the DAC's full scale).
*   ib_ota : sinks 1.0 uA out of the OTA's pMOS-diode bias pin (1:1, L = 20 um: high R_out).
*   ib_dac : sinks 25 nA out of kaudet_dac's pMOS reference diode (1/40: 4 parallel : 10 series).
*   irep   : sinks 25 nA out of kaudet_det's pMOS mirror (1/40), which feeds the replica nFET.
* Supply: IBIAS 1 uA (bench) + 25 nA + 25 nA; the OTA's 1 uA is counted under the OTA.
* Start-up: plain mirrors of a bench current, no self-biased loop: they come up with IBIAS.
.subckt kaudet_bias IBIAS ib_ota ib_dac irep VDDA VSS
* IBIAS diode: 4 elements in parallel (m=4), 1 uA -> 250 nA each, IC ~ 10: Vgs ~ Vth + 0.27 V
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib_ota: the same 4 elements, 1:1 -> 1.0 uA; L = 20 um gives R_out >> 1 Gohm at 0.58..0.82 V
XMN1 ib_ota IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ib_dac: 10 elements in series = 1 element of L = 200 um: 1 uA / (4 x 10) = 25 nA
XMD1 nd1 IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 nd2 IBIAS nd1 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 nd3 IBIAS nd2 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 nd4 IBIAS nd3 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5 nd5 IBIAS nd4 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6 nd6 IBIAS nd5 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7 nd7 IBIAS nd6 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8 nd8 IBIAS nd7 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD9 nd9 IBIAS nd8 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD10 ib_dac IBIAS nd9 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* irep: the same 1/40 stack -> 25 nA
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
* wiring estimates on the long-running bias lines
XW1 IBIAS VSS cparasitic c=20f
XW2 ib_dac VSS cparasitic c=10f
XW3 irep VSS cparasitic c=10f
.ends kaudet_bias
