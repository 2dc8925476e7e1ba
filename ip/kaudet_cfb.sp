* kaudet_cfb: integrator feedback, Cf = 100 fF cap_cmim between inn and out, and its reset
* switch (closed while phi is high) as a T-switch with a charge-injection dummy.
* Ports: inn (INN) out (OUT) phi (PHI_R, VDDD logic) vref (VREF) VDDD VSS
* T-switch: MS1 (out side) and MS2 (inn side) in series; while phi is low MS3 ties their
* middle node to vref, so MS2 sees only the OTA offset across it (pA-level leakage into inn
* at ff_hot) and MS1's leakage from out flows to vref instead.
* nMOS only: the signal sits at VREF (0.35 to 0.4 V), where a pMOS would not conduct.
.subckt kaudet_cfb inn out phi vref VDDD VSS
* Cf: 8.1 x 8.1 um cmim = 98.4 fF area + 1.3 fF perimeter ~ 100 fF; top plate on inn,
* bottom plate (the larger parasitic to substrate) on the driven out
XCF inn out cap_cmim w=8.1u l=8.1u
* phi inverter on VDDD (phib: middle-node clamp and dummy) and a second one (phid: MS1)
* small, as their loads are a few small gates
* pMOS twice the nMOS width for its lower mobility
XMINP phib phi VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* nMOS 0.3u, loads MI2, MS3 and the dummy's gates
XMINN phib phi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second inverter as the first, loads MS1's gate
XMI2P phid phib VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N phid phib VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Order at reset release: MS2 (gate = phi) opens first, when the falling phi edge passes
* Vth + VREF; MS1 (gate = phid, two inverters) opens later, when phi passes VDDD/2. While
* MS2 opens, MS1 still holds mid at out, so MS1's own charge never reaches inn (with both
* on one gate the pedestal ran from -1.2 mV at ss_cold to +2.3 mV at ff_hot).
* MS2 0.8u/0.13u (~7.3 kohm at ss_cold, VDDD 1.08, Vgs ~ 0.7 V): small, since its channel
* charge is what reaches inn; MS1 6u/0.13u (~1 kohm): free to be wide, as its charge goes to
* out and mid. R_on of the pair ~ 8.6 kohm at ss_cold (<= 10 kohm, R8).
XMS1 out phid mid VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.14p ps=7.36u pd=6.76u
XMS2 mid phi inn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* middle-node clamp to vref while phi is low; minimum size (it only holds mid)
XMS3 mid phib vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dummy: 0.42u = 0.53 of MS2 (set by the pedestal bench: MS2's charge that lands on inn
* plus its gate feedthrough), source and drain on inn, driven by phib. Its gate sits at VDDD
* while integrating: gate tunnelling into inn ~ 9 pA at ff_hot, which is why MS2 is small.
XMD inn phib inn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
.ends kaudet_cfb
