* kaudet_ota: pMOS-input folded cascode, nMOS common source, Miller Cc with an rsil Rz
.subckt kaudet_ota inp inn out phi ibias VDDA VDDD VSS

* ---- bias, 1 uA pulled out of ibias
* reference diode, near weak inversion
XMPB ibias ibias VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* 0.5 uA sink-bias leg
XMPB1 nb ibias VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink diode, L 20u as the sinks
XMNB1 nb nb VSS VSS sg13_lv_nmos w=4.2u l=20u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
* 0.27 uA cascode-bias leg
XMPB2 ncas ibias VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode bias, fold nodes one sink Vgs above VSS
XMNB2A ncas ncas nx VSS sg13_lv_nmos w=5u l=3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* half of MNB1, nx near a sink's Vgs
XMNB2B nx nx VSS VSS sg13_lv_nmos w=2.1u l=20u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* ---- input pair and tail
* tail 3 uA
XMP5 tail ibias VDDA VDDA sg13_lv_pmos w=24u l=2u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
* input pair, 225 um2 each for noise and offset (R16)
* L 1.5u holds gate tunnelling into inn near 35 pA at ff_hot
XMP1 fa inn tail tail sg13_lv_pmos w=150u l=1.5u ng=8 as=34.1p ad=28.5p ps=191.1u pd=153u
XMP2 fb inp tail tail sg13_lv_pmos w=150u l=1.5u ng=8 as=34.1p ad=28.5p ps=191.1u pd=153u

* ---- folded sinks and cascodes
* sinks 2.1 uA, 4.1:1 of MNB1
* 344 um2 each, offset and flicker reach the input at gm_n/gm_p 0.66
XMN1 fa nb VSS VSS sg13_lv_nmos w=17.2u l=20u ng=4 as=4.39p ad=2.92p ps=27.84u pd=18.56u
XMN2 fb nb VSS VSS sg13_lv_nmos w=17.2u l=20u ng=4 as=4.39p ad=2.92p ps=27.84u pd=18.56u
* cascodes, weak inversion, 0.64 uA
XMN3 pm ncas fa VSS sg13_lv_nmos w=12u l=3u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN4 o1 ncas fb VSS sg13_lv_nmos w=12u l=3u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* ---- pMOS self-biased cascode mirror
* We put the mirror pole low on purpose, 100 to 130 kHz, a decade below both loops'
* crossovers, because a fast mirror needs small devices whose flicker breaks the noise row.
* 216 um2 each, Vov about 0.15 V for headroom at ss_cold
XMP3 sa pm VDDA VDDA sg13_lv_pmos w=12u l=18u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMP4 sb pm VDDA VDDA sg13_lv_pmos w=12u l=18u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
* cascodes, wide, bulk on source, keep MP3/MP4 out of triode
XMP9 pm pm sa sa sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMP10 o1 pm sb sb sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
* mirror pole cap, 5 pF, its 1 nA gate current at ff_hot 0.15% of the leg
XMCM VDDA pm VDDA VDDA sg13_lv_pmos w=80u l=6u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* ---- second stage
* level-shift follower, pole far above the loops
XMN8 VDDA o1 o1s VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* follower sink, 4:1 of MNB1 by width
* Its 8.4 um fingers carry more per um than MNB1's 4.2 um, so it sinks 2.5 uA rather than
* 2.0 uA (ota_op at tt, and a .op of the two finger widths). Drawn as two single-finger
* halves with a tie between (LU.b), so o1s has two drains: ad and pd as drawn.
XMN9 o1s nb VSS VSS sg13_lv_nmos w=16.8u l=20u ng=2 as=5.71p ad=5.71p ps=34.96u pd=34.96u
* common source, 7 uA, narrow to lift o1 above fb + Vdsat at ff_hot
XMN6 out o1s VSS VSS sg13_lv_nmos w=10u l=1u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u
* load, 7:1 of MPB
XMP7 out ibias VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8 as=11.9p ad=9.52p ps=73.4u pd=58.72u

* ---- Miller compensation while integrating
* Cc about 0.18 pF, f_u 34 MHz at tt and 27 MHz at ss_hot with wcs
XCC out cz cap_cmim w=11u l=11u
* Rz about 9.5 kohm, above 1/gm2 at every corner
XRZ cz o1 VSS rsil w=0.5u l=70u b=9

* ---- extra compensation while phi is high (design notes)
* Cx about 1.5 pF, reset loop crossing near 2 MHz
XCX out cx cap_cmim w=31.6u l=31.6u
* phase inverters on VDDD, pMOS twice the nMOS width
* phib for MI2, MSXP and MSTN
XMIP phib phi VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN phib phi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* phid for MSXN and MSTP
XMI2P phid phib VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N phid phib VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Cx switch on cz
* Its gates come through the inverters, so it opens after the cfb switch at the end of the
* reset. Without Cx the reset loop has 4 to 12 degrees.
* 1u/0.13u, 7.3 kohm at tt, small beside Cx's 53 kohm at 2 MHz
XMSXN cx phid cz VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSXP cx phib cz VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tracking switch
* While released, cx tracks a replica of cz through a few hundred kohm, so that Cx keeps its
* charge and the next reset starts without a jump.
XMSTN cx phib trk VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSTP cx phid trk VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* o1 replica, Vgs6 + Vgs8 at their densities, 0.27 uA
XMPR trk ibias VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR8 trk trk trs VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR6 trs trs VSS VSS sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends kaudet_ota
