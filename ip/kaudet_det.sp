* kaudet_det: FET detector with its replica gate bias (R1)
.subckt kaudet_det ANT VDET irep VDDA VSS
* detector, 2u/0.13u
* Minimum L for the 300 GHz roll-off, and 2 um wide for 7.6 mV sigma(Vth) against 10.8 at 1 um.
XMD ANT g VDET VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate isolation, about 110 kohm
XRG r g VSS rhigh w=0.5u l=40u b=0
XWG g VSS cparasitic c=2f
* replica self-cascode, source on VDET (design notes)
* Each copy is one detector finger, and m scales the mismatch draw as separate fingers would.
* MRB, four copies at small V_DS
XMRB rm r VDET VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MRT, ten copies
XMRT r r rm VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* I_rep mirror 1:1, 40 um2 for 1.5% sigma, long L against CLM
XMP1 irep irep VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 r irep VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWR r VSS cparasitic c=2f
.ends kaudet_det
