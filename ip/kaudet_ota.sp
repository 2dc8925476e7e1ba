* kaudet_ota: pMOS-input folded-cascode OTA + nMOS common-source second stage,
* Miller compensated by cap_cmim in series with an rsil nulling resistor.
* Ports: inp (VREF) inn (integrator input, INN) out (OUT) ibias VDDA VSS
* ibias: kaudet_bias pulls 1.0 uA out of this pin to VSS; MPB is the pMOS diode that
* receives it, and every bias of the OTA is mirrored from its gate pb.
* Currents at tt: diode 1, tail 3, cascode legs 2x0.5, follower 1, second stage 7, bias legs 0.75.
.subckt kaudet_ota inp inn out ibias VDDA VSS

* ---- bias from ibias (1 uA) ----
* pMOS diode for the 1 uA reference; W/L=4 keeps it near weak inversion so the mirrors
* need only ~0.15 V of drop (output swing to VREF+0.5 at 1.08 V)
XMPB ibias ibias VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 uA leg into the sink-bias diode MNB1
XMPB1 nb ibias VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sink-bias diode: same L and current density as the sinks MN1/MN2 (2 uA at w=6u)
XMNB1 nb nb VSS VSS sg13_lv_nmos w=4.2u l=20u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
* 0.25 uA leg into the nMOS cascode-bias diodes MNB2A/B
XMPB2 ncas ibias VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stacked diodes: MNB2A at the cascodes' current density, MNB2B at the sinks' density, so the
* fold nodes sit one sink Vgs above VSS (> the sinks' Vdsat at every corner)
XMNB2A ncas ncas nx VSS sg13_lv_nmos w=12u l=4u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMNB2B nx nx VSS VSS sg13_lv_nmos w=2.1u l=20u ng=1 as=0.71p ad=0.71p ps=4.88u pd=4.88u
* ---- input pair and tail ----
* tail: 3 uA (3x the diode's W)
XMP5 tail ibias VDDA VDDA sg13_lv_pmos w=24u l=2u ng=4 as=2.04p ad=2.04p ps=13.36u pd=13.36u
* input pair: WL = 225 um^2 each: sigma(Vth) = 2.2 mV.um / sqrt(WL) = 0.15 mV and flicker
* (e_n <= 80 nV/rtHz over 100 Hz..5.6 kHz); W/L = 100, deep weak inversion: the smallest |Vgs|
* for this area keeps gate tunnelling into inn near 35 pA at ff_hot (longer L leaked more:
* 20u/5u gave 77 pA, 10u/10u 220 pA at ff_hot).
* bulk tied to the common source (own n-well): no body effect, more tail headroom.
* inn drives the mirror (diode) side, inp the output side.
XMP1 fa inn tail tail sg13_lv_pmos w=150u l=1.5u ng=8 as=34.1p ad=28.5p ps=191.1u pd=153u
XMP2 fb inp tail tail sg13_lv_pmos w=150u l=1.5u ng=8 as=34.1p ad=28.5p ps=191.1u pd=153u

* ---- folded sinks and nMOS cascodes ----
* sinks: 2 uA = 1.5 (input half) + 0.5 (cascode leg); long L for low gm (offset, noise);
* WL = 288 um^2 each (3.9 mV.um nMOS, referred to the input by gm_n/gm1 ~ 0.7); L = 20 um
* for output resistance (A0 at ff_hot, where the fold nodes leave them ~60 mV above Vdsat)
XMN1 fa nb VSS VSS sg13_lv_nmos w=14.4u l=20u ng=4 as=1.22p ad=1.22p ps=9.88u pd=9.88u
XMN2 fb nb VSS VSS sg13_lv_nmos w=14.4u l=20u ng=4 as=1.22p ad=1.22p ps=9.88u pd=9.88u
* cascodes: 0.5 uA, weak inversion; their gm against the fold-node capacitance sets a pole far above GBW
XMN3 pm ncas fa VSS sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 o1 ncas fb VSS sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- pMOS self-biased cascode mirror ----
* MP3/MP4 (narrow, long: strong inversion, Vov ~0.25 V) and the wide weak-inversion cascodes
* MP9/MP10 share the gate pm, so MP3's Vsd = Vsg3 - Vsg9 ~ Vov3 + 0.05 V at every corner
* (Vth cancels) and no cascode bias leg is needed. Small WL: gm3/gm1 ~ 0.1 divides their
* mismatch. 1.7u/5.1u: 12 um^2 put the mirror pole near 3 MHz (PM 58.5 deg at ff_hot);
* 8.7 um^2 gives PM 60 deg at ff_hot, and 3 um^2 added too much flicker (e_n 86 nV at ff_hot).
XMP3 sa pm VDDA VDDA sg13_lv_pmos w=1.7u l=5.1u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMP4 sb pm VDDA VDDA sg13_lv_pmos w=1.7u l=5.1u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMP9 pm pm sa VDDA sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP10 o1 pm sb VDDA sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- second stage ----
* nMOS source follower: shifts o1 down by one Vgs, so o1 ~ Vgs6 + Vgs8 leaves the folded
* branch its headroom (Vgs6 alone is 0.13 to 0.3 V in weak inversion); 1 uA from MN9
XMN8 VDDA o1 o1s VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMN9 o1s nb VSS VSS sg13_lv_nmos w=8.4u l=20u ng=2 as=1.43p ad=1.43p ps=9.08u pd=9.08u
* nMOS common source, 7 uA, wide for gm2 >= 1/Rz at every corner (weak inversion)
XMN6 out o1s VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=14.68u pd=14.68u
* pMOS load: 7 uA from pb
XMP7 out ibias VDDA VDDA sg13_lv_pmos w=56u l=2u ng=8 as=4.76p ad=4.76p ps=31.36u pd=31.36u

* ---- Miller compensation ----
* Cc ~ 4.7 pF: GBW = gm1/(2 pi Cc) ~ 1.2 MHz, low enough for PM >= 55 deg in the reset loop
XCC out cz cap_cmim w=56u l=56u
* Rz: rsil strip 0.5 um wide, 10 x 55 um with 9 bends ~ 1090 squares ~ 7.6 kohm >= 1/gm2
XRZ cz o1 VSS rsil w=0.5u l=55u b=9
* wire loads
XW1 o1 VSS cparasitic c=5f
XW2 inn VSS cparasitic c=3f
XW3 out VSS cparasitic c=5f
.ends kaudet_ota
