* kaudet_cmp: pMOS-input StrongARM comparator with an SR latch
* junctions for one finger, 0.34 um diffusion
* one instance a device, each with its own mismatch draw
.subckt kaudet_cmp inp inm clk q VDDA VSS

* clock inverter, about 15 fF of tail and reset gates
XMCP clkb clk VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCN clkb clk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, on while clk is high
* 0.5u/1u keeps the pair near weak inversion for a low offset (design notes)
XMT tail clkb VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* kickback filters, 100 kohm and 0.6 pF a side
* The pair's sources jump about 0.6 V when the tail turns on. Equal local capacitors take
* that kick as common mode and keep it off OUT and VREF (design notes).
* rhigh 0.5 x 34 um, 74 squares
XRF1 inp gp VSS rhigh w=0.5u l=34u b=0
XRF2 inm gm VSS rhigh w=0.5u l=34u b=0
* cap_cmim 20 x 20 um
XCF1 gp VSS cap_cmim w=20u l=20u
XCF2 gm VSS cap_cmim w=20u l=20u

* input pair, 19.6 um2 each for 0.70 mV sigma
XM1 d1 gp tail VDDA sg13_lv_pmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XM2 d2 gm tail VDDA sg13_lv_pmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* regenerative latch
* pMOS 4u/1u
XM3 o1 o2 d1 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 o2 o1 d2 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nMOS 6u/2u, larger as it engages first
XM5 o1 o2 VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6 o2 o1 VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* reset while clk is low
* outputs 0.5u/0.5u
XMR1 o1 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 o2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drains 1u/1u, matched release times
XMR3 d1 clkb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 d2 clkb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equal inverters on o1 and o2
* o2 rises when inp > inm
XMI1P o1b o1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1N o1b o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P o2b o2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N o2b o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND SR latch, holds in reset
* qi = NAND(o2b, qib)
XMA1 qi o2b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 qi qib VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 qi o2b na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 na qib VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* qib = NAND(o1b, qi)
XMB1 qib o1b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 qib qi VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 qib o1b nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 nb qi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffer, one small gate on qi
XMO1P qb qi VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1N qb qi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* last stage, about 20 fF in 1 ns
XMO2P q qb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMO2N q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads, estimated, symmetric
XW1 d1 VSS cparasitic c=1f
XW2 d2 VSS cparasitic c=1f
XW3 o1 VSS cparasitic c=1f
XW4 o2 VSS cparasitic c=1f
XW5 tail VSS cparasitic c=1f
XW6 clkb VSS cparasitic c=2f
.ends kaudet_cmp
