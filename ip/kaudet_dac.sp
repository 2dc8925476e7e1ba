* kaudet_dac: sign-magnitude steered current DAC
* Written by scripts/gen_dac.py. Edit the script, not this file.
.subckt kaudet_dac inn dump ib_dac IBIAS sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh VDDA VDDD VSS
* ---- bias, w=1u l=40u elements for matched copies
* The gate diodes run at 2 uA, because ib_dac and gn carry every unit's gate, some tens
* of pF, and must settle within 50 us of a 1 us supply ramp.
* gate diode on ib_dac
XMPG ib_dac ib_dac VDDA VDDA sg13_lv_pmos w=1u l=40u ng=1 m=80 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copy to the nMOS gate diode, eight wide elements, 1.03 to 0.97 of MPG's 2 uA over
* corners: no matched copy is needed, as the servo sets vsn
XMPC1 gn ib_dac VDDA VDDA sg13_lv_pmos w=12u l=40u ng=1 m=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* copy to the nMOS reference drain
XMPC2 xn ib_dac VDDA VDDA sg13_lv_pmos w=1u l=40u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vh source, 200 nA, charges 1 pF of gate lines in a few us
XMPC3 vh ib_dac VDDA VDDA sg13_lv_pmos w=1u l=40u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nMOS gate diode, self-cascode, eight wide elements each; gn within -6 to +10 mV of
* 80 elements of 1u/40u under 4u/10u over corners (wide nMOS carry more per um)
XMNGB gnm gn VSS VSS sg13_lv_nmos w=7u l=40u ng=1 m=8 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMNGT gn gn gnm VSS sg13_lv_nmos w=13u l=10u ng=1 m=8 as=4.42p ad=4.42p ps=26.68u pd=26.68u
* xp sink, 25 nA, nine kaudet_bias elements in series
* We mirror it from IBIAS, which is there as soon as the supply, as from gn it came up
* 15 us late. Nine, not the ratio's ten, because ten gave 725 pA of positive full scale
* against the negative half's 795 at tt.
XMNC1 xs1 IBIAS VSS VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2 xs2 IBIAS xs1 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC3 xs3 IBIAS xs2 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC4 xs4 IBIAS xs3 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC5 xs5 IBIAS xs4 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC6 xs6 IBIAS xs5 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC7 xs7 IBIAS xs6 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC8 xs8 IBIAS xs7 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC9 xp IBIAS xs8 VSS sg13_lv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- pMOS reference and source servo (design notes)
* 173 elements, 3114 um^2
XMPR xp ib_dac vsp VDDA sg13_lv_pmos w=1u l=18u ng=1 m=173 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* servo, V_SG about 0.67 V
* l=40u, as 20u gave 50 degrees and 60u slowed the start-up
XMSP vsp xp VDDA VDDA sg13_lv_pmos w=0.3u l=40u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* We put no pole capacitor on xp, whose own 0.5 pF is the dominant pole. With 0.3 pF more
* the drawn cell's xp overshot at start-up and the full scale took 60 us to settle.
* ---- nMOS reference and source servo
* 124 elements, 1736 um^2
XMNR xn gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=124 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* servo, V_GS about 0.5 V
XMSN vsn xn VSS VSS sg13_lv_nmos w=0.3u l=60u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dominant pole, 0.3 pF
* It goes to VDDA, so that the servo starts fully on and MNR's current brings xn down.
XCN VDDA xn cap_cmim w=14.1u l=14.1u
* ---- switch gate level vh (R12, design notes)
* follower, gate on dump, 200 nA to VSS (R20)
* 2u/0.5u in the VDDA well, V_SG 0.35 to 0.45 V
XMFH VSS dump vh VDDA sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vh reservoir, 0.2 pF
XCH vh VSS cap_cmim w=11.5u l=11.5u
* ---- pMOS source array, unit w=1u l=108u, 108 um^2
* LSB 25 nA over 173 x 6
* group p4, 16
XMP4_0 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_1 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_2 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_3 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_4 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_5 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_6 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_7 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_8 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_9 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_10 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_11 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_12 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_13 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_14 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4_15 dp4 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group p3, 8
XMP3_0 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_1 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_2 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_3 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_4 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_5 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_6 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3_7 dp3 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group p2, 4
XMP2_0 dp2 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_1 dp2 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_2 dp2 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2_3 dp2 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group p1, 2
XMP1_0 dp1 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1_1 dp1 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group p0, 1
XMP0_0 dp0 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group ph, half: two unit devices in series
XMPh_0 ph_0 ib_dac vsp VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPh_1 dph ib_dac ph_0 VDDA sg13_lv_pmos w=1u l=108u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- nMOS sink array, unit 8 elements w=0.5u l=28u in series, 112 um^2
* LSB 25 nA over 124 x 8
* group n4, 16
XMN4_0_0 n4_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_1 n4_0_1 gn n4_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_2 n4_0_2 gn n4_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_3 n4_0_3 gn n4_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_4 n4_0_4 gn n4_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_5 n4_0_5 gn n4_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_6 n4_0_6 gn n4_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_0_7 dn4 gn n4_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_0 n4_1_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_1 n4_1_1 gn n4_1_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_2 n4_1_2 gn n4_1_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_3 n4_1_3 gn n4_1_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_4 n4_1_4 gn n4_1_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_5 n4_1_5 gn n4_1_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_6 n4_1_6 gn n4_1_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_1_7 dn4 gn n4_1_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_0 n4_2_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_1 n4_2_1 gn n4_2_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_2 n4_2_2 gn n4_2_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_3 n4_2_3 gn n4_2_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_4 n4_2_4 gn n4_2_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_5 n4_2_5 gn n4_2_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_6 n4_2_6 gn n4_2_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_2_7 dn4 gn n4_2_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_0 n4_3_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_1 n4_3_1 gn n4_3_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_2 n4_3_2 gn n4_3_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_3 n4_3_3 gn n4_3_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_4 n4_3_4 gn n4_3_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_5 n4_3_5 gn n4_3_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_6 n4_3_6 gn n4_3_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_3_7 dn4 gn n4_3_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_0 n4_4_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_1 n4_4_1 gn n4_4_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_2 n4_4_2 gn n4_4_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_3 n4_4_3 gn n4_4_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_4 n4_4_4 gn n4_4_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_5 n4_4_5 gn n4_4_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_6 n4_4_6 gn n4_4_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_4_7 dn4 gn n4_4_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_0 n4_5_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_1 n4_5_1 gn n4_5_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_2 n4_5_2 gn n4_5_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_3 n4_5_3 gn n4_5_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_4 n4_5_4 gn n4_5_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_5 n4_5_5 gn n4_5_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_6 n4_5_6 gn n4_5_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_5_7 dn4 gn n4_5_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_0 n4_6_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_1 n4_6_1 gn n4_6_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_2 n4_6_2 gn n4_6_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_3 n4_6_3 gn n4_6_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_4 n4_6_4 gn n4_6_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_5 n4_6_5 gn n4_6_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_6 n4_6_6 gn n4_6_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_6_7 dn4 gn n4_6_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_0 n4_7_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_1 n4_7_1 gn n4_7_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_2 n4_7_2 gn n4_7_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_3 n4_7_3 gn n4_7_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_4 n4_7_4 gn n4_7_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_5 n4_7_5 gn n4_7_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_6 n4_7_6 gn n4_7_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_7_7 dn4 gn n4_7_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_0 n4_8_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_1 n4_8_1 gn n4_8_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_2 n4_8_2 gn n4_8_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_3 n4_8_3 gn n4_8_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_4 n4_8_4 gn n4_8_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_5 n4_8_5 gn n4_8_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_6 n4_8_6 gn n4_8_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_8_7 dn4 gn n4_8_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_0 n4_9_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_1 n4_9_1 gn n4_9_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_2 n4_9_2 gn n4_9_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_3 n4_9_3 gn n4_9_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_4 n4_9_4 gn n4_9_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_5 n4_9_5 gn n4_9_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_6 n4_9_6 gn n4_9_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_9_7 dn4 gn n4_9_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_0 n4_10_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_1 n4_10_1 gn n4_10_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_2 n4_10_2 gn n4_10_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_3 n4_10_3 gn n4_10_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_4 n4_10_4 gn n4_10_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_5 n4_10_5 gn n4_10_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_6 n4_10_6 gn n4_10_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_10_7 dn4 gn n4_10_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_0 n4_11_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_1 n4_11_1 gn n4_11_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_2 n4_11_2 gn n4_11_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_3 n4_11_3 gn n4_11_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_4 n4_11_4 gn n4_11_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_5 n4_11_5 gn n4_11_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_6 n4_11_6 gn n4_11_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_11_7 dn4 gn n4_11_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_0 n4_12_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_1 n4_12_1 gn n4_12_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_2 n4_12_2 gn n4_12_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_3 n4_12_3 gn n4_12_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_4 n4_12_4 gn n4_12_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_5 n4_12_5 gn n4_12_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_6 n4_12_6 gn n4_12_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_12_7 dn4 gn n4_12_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_0 n4_13_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_1 n4_13_1 gn n4_13_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_2 n4_13_2 gn n4_13_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_3 n4_13_3 gn n4_13_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_4 n4_13_4 gn n4_13_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_5 n4_13_5 gn n4_13_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_6 n4_13_6 gn n4_13_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_13_7 dn4 gn n4_13_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_0 n4_14_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_1 n4_14_1 gn n4_14_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_2 n4_14_2 gn n4_14_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_3 n4_14_3 gn n4_14_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_4 n4_14_4 gn n4_14_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_5 n4_14_5 gn n4_14_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_6 n4_14_6 gn n4_14_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_14_7 dn4 gn n4_14_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_0 n4_15_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_1 n4_15_1 gn n4_15_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_2 n4_15_2 gn n4_15_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_3 n4_15_3 gn n4_15_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_4 n4_15_4 gn n4_15_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_5 n4_15_5 gn n4_15_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_6 n4_15_6 gn n4_15_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4_15_7 dn4 gn n4_15_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group n3, 8
XMN3_0_0 n3_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_1 n3_0_1 gn n3_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_2 n3_0_2 gn n3_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_3 n3_0_3 gn n3_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_4 n3_0_4 gn n3_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_5 n3_0_5 gn n3_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_6 n3_0_6 gn n3_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_0_7 dn3 gn n3_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_0 n3_1_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_1 n3_1_1 gn n3_1_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_2 n3_1_2 gn n3_1_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_3 n3_1_3 gn n3_1_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_4 n3_1_4 gn n3_1_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_5 n3_1_5 gn n3_1_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_6 n3_1_6 gn n3_1_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_1_7 dn3 gn n3_1_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_0 n3_2_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_1 n3_2_1 gn n3_2_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_2 n3_2_2 gn n3_2_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_3 n3_2_3 gn n3_2_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_4 n3_2_4 gn n3_2_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_5 n3_2_5 gn n3_2_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_6 n3_2_6 gn n3_2_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_2_7 dn3 gn n3_2_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_0 n3_3_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_1 n3_3_1 gn n3_3_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_2 n3_3_2 gn n3_3_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_3 n3_3_3 gn n3_3_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_4 n3_3_4 gn n3_3_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_5 n3_3_5 gn n3_3_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_6 n3_3_6 gn n3_3_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_3_7 dn3 gn n3_3_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_0 n3_4_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_1 n3_4_1 gn n3_4_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_2 n3_4_2 gn n3_4_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_3 n3_4_3 gn n3_4_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_4 n3_4_4 gn n3_4_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_5 n3_4_5 gn n3_4_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_6 n3_4_6 gn n3_4_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_4_7 dn3 gn n3_4_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_0 n3_5_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_1 n3_5_1 gn n3_5_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_2 n3_5_2 gn n3_5_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_3 n3_5_3 gn n3_5_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_4 n3_5_4 gn n3_5_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_5 n3_5_5 gn n3_5_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_6 n3_5_6 gn n3_5_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_5_7 dn3 gn n3_5_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_0 n3_6_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_1 n3_6_1 gn n3_6_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_2 n3_6_2 gn n3_6_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_3 n3_6_3 gn n3_6_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_4 n3_6_4 gn n3_6_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_5 n3_6_5 gn n3_6_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_6 n3_6_6 gn n3_6_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_6_7 dn3 gn n3_6_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_0 n3_7_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_1 n3_7_1 gn n3_7_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_2 n3_7_2 gn n3_7_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_3 n3_7_3 gn n3_7_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_4 n3_7_4 gn n3_7_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_5 n3_7_5 gn n3_7_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_6 n3_7_6 gn n3_7_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3_7_7 dn3 gn n3_7_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group n2, 4
XMN2_0_0 n2_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_1 n2_0_1 gn n2_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_2 n2_0_2 gn n2_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_3 n2_0_3 gn n2_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_4 n2_0_4 gn n2_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_5 n2_0_5 gn n2_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_6 n2_0_6 gn n2_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_0_7 dn2 gn n2_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_0 n2_1_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_1 n2_1_1 gn n2_1_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_2 n2_1_2 gn n2_1_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_3 n2_1_3 gn n2_1_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_4 n2_1_4 gn n2_1_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_5 n2_1_5 gn n2_1_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_6 n2_1_6 gn n2_1_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_1_7 dn2 gn n2_1_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_0 n2_2_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_1 n2_2_1 gn n2_2_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_2 n2_2_2 gn n2_2_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_3 n2_2_3 gn n2_2_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_4 n2_2_4 gn n2_2_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_5 n2_2_5 gn n2_2_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_6 n2_2_6 gn n2_2_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_2_7 dn2 gn n2_2_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_0 n2_3_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_1 n2_3_1 gn n2_3_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_2 n2_3_2 gn n2_3_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_3 n2_3_3 gn n2_3_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_4 n2_3_4 gn n2_3_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_5 n2_3_5 gn n2_3_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_6 n2_3_6 gn n2_3_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2_3_7 dn2 gn n2_3_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group n1, 2
XMN1_0_0 n1_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_1 n1_0_1 gn n1_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_2 n1_0_2 gn n1_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_3 n1_0_3 gn n1_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_4 n1_0_4 gn n1_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_5 n1_0_5 gn n1_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_6 n1_0_6 gn n1_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_0_7 dn1 gn n1_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_0 n1_1_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_1 n1_1_1 gn n1_1_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_2 n1_1_2 gn n1_1_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_3 n1_1_3 gn n1_1_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_4 n1_1_4 gn n1_1_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_5 n1_1_5 gn n1_1_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_6 n1_1_6 gn n1_1_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1_1_7 dn1 gn n1_1_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group n0, 1
XMN0_0_0 n0_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_1 n0_0_1 gn n0_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_2 n0_0_2 gn n0_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_3 n0_0_3 gn n0_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_4 n0_0_4 gn n0_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_5 n0_0_5 gn n0_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_6 n0_0_6 gn n0_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0_0_7 dn0 gn n0_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group nh, half: 16 in series
XMNh_0_0 nh_0_0 gn vsn VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_1 nh_0_1 gn nh_0_0 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_2 nh_0_2 gn nh_0_1 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_3 nh_0_3 gn nh_0_2 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_4 nh_0_4 gn nh_0_3 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_5 nh_0_5 gn nh_0_4 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_6 nh_0_6 gn nh_0_5 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_7 nh_0_7 gn nh_0_6 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_8 nh_0_8 gn nh_0_7 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_9 nh_0_9 gn nh_0_8 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_10 nh_0_10 gn nh_0_9 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_11 nh_0_11 gn nh_0_10 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_12 nh_0_12 gn nh_0_11 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_13 nh_0_13 gn nh_0_12 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_14 nh_0_14 gn nh_0_13 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNh_0_15 dnh gn nh_0_14 VSS sg13_lv_nmos w=0.5u l=28u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- steering switches, nMOS 0.15u/0.13u, gates at 0 or vh
* minimum gate area
XSPI4 inn gp4i dp4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPD4 dump gp4d dp4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNI4 inn gn4i dn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSND4 dump gn4d dn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPI3 inn gp3i dp3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPD3 dump gp3d dp3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNI3 inn gn3i dn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSND3 dump gn3d dn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPI2 inn gp2i dp2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPD2 dump gp2d dp2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNI2 inn gn2i dn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSND2 dump gn2d dn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPI1 inn gp1i dp1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPD1 dump gp1d dp1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNI1 inn gn1i dn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSND1 dump gn1d dn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPI0 inn gp0i dp0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPD0 dump gp0d dp0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNI0 inn gn0i dn0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSND0 dump gn0d dn0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPIh inn gphi dph VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSPDh dump gphd dph VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNIh inn gnhi dnh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSNDh dump gnhd dnh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ---- gate drivers
* complements on VDDD, kit inv_1 devices
XINp4 sp4b sp4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPp4 sp4b sp4 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINn4 sn4b sn4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPn4 sn4b sn4 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINp3 sp3b sp3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPp3 sp3b sp3 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINn3 sn3b sn3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPn3 sn3b sn3 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINp2 sp2b sp2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPp2 sp2b sp2 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINn2 sn2b sn2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPn2 sn2b sn2 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINp1 sp1b sp1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPp1 sp1b sp1 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINn1 sn1b sn1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPn1 sn1b sn1 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINp0 sp0b sp0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPp0 sp0b sp0 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINn0 sn0b sn0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPn0 sn0b sn0 VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINph sphb sph VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPph sphb sph VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XINnh snhb snh VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIPnh snhb snh VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* inverters on vh
* The pull-downs are thick-oxide, as a thin-oxide nMOS at V_GS = 0 leaks 1 to 3 nA at
* ff_hot whatever its length, and twelve of them would drain vh's current.
* pull-down, smallest thick-oxide device
* pull-up, narrow and long, little charge from vh
* inn switch gate at vh when its line is 1
XHNp4i gp4i sp4b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp4i gp4i sp4b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp4d gp4d sp4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp4d gp4d sp4 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn4i gn4i sn4b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn4i gn4i sn4b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn4d gn4d sn4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn4d gn4d sn4 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp3i gp3i sp3b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp3i gp3i sp3b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp3d gp3d sp3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp3d gp3d sp3 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn3i gn3i sn3b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn3i gn3i sn3b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn3d gn3d sn3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn3d gn3d sn3 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp2i gp2i sp2b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp2i gp2i sp2b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp2d gp2d sp2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp2d gp2d sp2 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn2i gn2i sn2b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn2i gn2i sn2b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn2d gn2d sn2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn2d gn2d sn2 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp1i gp1i sp1b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp1i gp1i sp1b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp1d gp1d sp1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp1d gp1d sp1 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn1i gn1i sn1b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn1i gn1i sn1b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn1d gn1d sn1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn1d gn1d sn1 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp0i gp0i sp0b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp0i gp0i sp0b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNp0d gp0d sp0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPp0d gp0d sp0 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn0i gn0i sn0b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn0i gn0i sn0b vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNn0d gn0d sn0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPn0d gn0d sn0 vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNphi gphi sphb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPphi gphi sphb vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNphd gphd sph VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPphd gphd sph vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNnhi gnhi snhb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPnhi gnhi snhb vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHNnhd gnhd snh VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHPnhd gnhd snh vh VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kaudet_dac
