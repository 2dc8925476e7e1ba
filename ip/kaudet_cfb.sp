* kaudet_cfb: integrator feedback capacitor and its reset switch
.subckt kaudet_cfb inn out phi vref VDDD VSS
* Cf 100 fF, 8.1 um square, bottom plate on the driven out
XCF inn out cap_cmim w=8.1u l=8.1u
* Cin 0.4 pF, inn to vref, top plate on inn
* It sets the integrating loop's feedback factor, so that the loop crosses below the OTA's
* fold-node poles whatever the DAC puts on inn (doc/failures.md, 54).
XCIN inn vref cap_cmim w=32.8u l=8.1u
* phase inverters, pMOS twice the nMOS width
* phib for MS3, MD and MI2
XMINP phib phi VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINN phib phi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* phid for MS1
XMI2P phid phib VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N phid phib VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* T-switch, nMOS only
* MS2 takes phi and MS1 takes phid two inverters later, so MS2 opens first at reset release
* and MS1's channel charge never reaches inn.
* MS1 outer, 6u wide, its charge goes to out and mid
XMS1 out phid mid VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.14p ps=7.36u pd=6.76u
* MS2 inner, 0.8u, its charge reaches inn
XMS2 mid phi inn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* mid clamp to vref, minimum size
XMS3 mid phib vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* injection dummy, 0.53 of MS2 from the pedestal bench
* Its gate sits at VDDD while integrating and tunnels about 9 pA into inn at ff_hot, which is
* why MS2 is small.
XMD inn phib inn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
.ends kaudet_cfb
