* kaudet_nov: CLK delayed by t_d to PHI_R and SCLK, and the comparator's clock, on VDDD
* junctions for one finger, 0.34 um diffusion
.subckt kaudet_nov clk phi sclk cmpclk VDDD VSS

* input inverter, drives only the resistor
XMP0 clkb clk VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN0 clkb clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay RC (design notes)
* rhigh 348 squares, 473 kohm, folded in layout
XR1 clkb rc VSS rhigh w=0.5u l=160u b=0
* 1.22 pF, grown from 0.9 pF for the lower trip point
XC1 rc VSS cap_cmim w=28.5u l=28.5u

* slow inverter on the ramp, no hysteresis
* We removed the Schmitt trigger's feedback pair, because its snap made ngspice stop with
* 'timestep too small' in the pixel bench and in nov_dev (doc/failures.md, 16).
* long channels against crowbar current
XP1 np rc VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 st rc np VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 nn rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2 st rc nn VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* st edge about 100 ns at ff_hot
* Without hysteresis a disturbance near the trip point could give a double edge. This
* capacitor slows fast ones, and the pixel bench checks one PHI_R edge per CLK edge.
XCst st VSS cap_cmim w=4.5u l=4.5u

* phi buffer, about 1.5 ns into the reset switch gates
XMP1 phib st VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 phib st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 phi phib VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 phi phib VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sclk buffer, one logic input
XMP3 sclkb st VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 sclkb st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 sclk sclkb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 sclk sclkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator clock, NOR(clkb, phi)
* The comparator evaluates from CLK rising for t_d and is precharged when PHI_R rises, so its
* kick lands about 10 us before PHI_R falls (R19). We take phi after its buffer, so that the
* precharge starts after SCLK has risen.
* pMOS in series, twice the width, about 15 fF in under 1 ns
XMP5 ncg phi VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP6 cmpclk clkb ncg VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* nMOS pulldowns, minimum
XMN5 cmpclk phi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 cmpclk clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads, estimated
XW1 rc VSS cparasitic c=5f
XW2 st VSS cparasitic c=2f
XW3 cmpclk VSS cparasitic c=2f
.ends kaudet_nov
