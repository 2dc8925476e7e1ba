* kaudet_det: the 300 GHz FET detector and its current-biased replica gate bias (review R1).
* Detector: drain = ANT (integrator input, ~VREF), source = VDET, V_DS ~ 0; gate node g.
* Replica: nFET of the detector's own finger (same L, same W per finger, same source VDET, same
* body), diode-connected and fed I_rep. In weak inversion its forward current is
* I_rep = I_S,rep exp((V_P - V_S)/U_T), and the detector at V_DS = 0 has
* g_ds0 = I_S,det exp((V_P - V_S)/U_T) / U_T, so
*   R_det = (U_T / I_rep) (W/L)_rep / (W/L)_det, free of Vth and mobility.
* A series rhigh carries the replica gate voltage to g (no DC current: only gate leakage) and
* isolates the antenna-driven gate from the low-impedance replica node.
* I_rep: the 25 nA that kaudet_bias sinks from pin irep, copied by a pMOS mirror into the replica.
* Supply: 2 x 25 nA = 50 nA from VDDA.
.subckt kaudet_det ANT VDET irep VDDA VSS
* detector: W/L = 2u/0.13u. Minimum L keeps the gate-channel RC and the plasma-wave roll-off
* above 300 GHz (the usual choice for a CMOS FET detector); W = 2 um, a bow-tie feed width,
* divides sigma(Vth) by sqrt(2) against a 1 um gate (3.9/sqrt(0.26) = 7.6 mV, not 10.8).
XMD ANT g VDET VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate isolation: rhigh 0.5u x 40u (~80 squares, ~110 kohm); gate leakage < 1 pA -> < 0.1 mV
XRG r g VSS rhigh w=0.5u l=40u b=0
XWG g VSS cparasitic c=2f
* replica: a self-cascode of the detector's own finger (2u/0.13u), source at VDET like the
* detector, body at VSS. MRB (4 copies) sits under MRT (10 copies), common gate r: in weak
* inversion the pair is one device of (W/L)_eq = 4*10/(4+10) = 2.86 fingers, and MRB works at
* V_DS = U_T ln(1 + 10/4) ~ 32 mV instead of V_GS ~ 0.25 V, so the short channel's DIBL
* hardly enters MRB; MRT's enters with weight 4/14.
* R_det = U_T/I_rep * 2.86 = 25.9 mV / 25 nA * 2.86 = 2.96 Mohm by the weak-inversion formula.
* The det bench reads 4.12 Mohm at tt (3.71 and 4.25 at ss_cold and ff_hot), and the span and
* noise sums use that reading; we have not broken the 1.39 ratio down.
* m copies: the draw is scaled 1/sqrt(m W L), as a sum of fingers would average.
XMRB rm r VDET VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRT r r rm VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* I_rep mirror 1:1: pMOS 4u/10u (40 um^2: sigma(I) ~ 1.5%), long L for low CLM between the
* diode (V_SD ~ 0.4 V) and the output (V_SD ~ VDDA - VDET - V_GS ~ 0.6 V)
XMP1 irep irep VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 r irep VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWR r VSS cparasitic c=2f
.ends kaudet_det
