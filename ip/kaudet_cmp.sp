* kaudet_cmp: pMOS-input StrongARM comparator with an SR latch, on VDDA.
*   q = 1 when inp > inm at the rising edge of clk; q holds until the next rising edge.
*   Evaluates while clk is HIGH (review R5): clk goes through an inverter inside the cell
*   (clkb) to the pMOS tail, so the tail conducts while clk is high; while clk is low the
*   nMOS reset devices hold both StrongARM outputs and both internal nodes at VSS.
*   inp = OUT of the integrator (0.5 pF), inm = VREF (1 kohm); common mode 0.35 to 0.4 V,
*   which a pMOS pair takes with its sources near VDDA - |Vgs|.
*   Draws current only while switching: no static path in either phase.
* Junction areas: one finger of width W, diffusion 0.34 um: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
* Separate instances everywhere, so that every device draws its own mismatch.
.subckt kaudet_cmp inp inm clk q VDDA VSS

* clock inverter: clkb drives the tail gate and four reset gates (about 15 fF)
XMCP clkb clk VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCN clkb clk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail: on while clk is high (clkb low). 0.5 um / 1 um: a small current keeps the pair
* toward weak inversion (high gm/I), so it integrates a larger differential voltage before
* the latch engages, and the latch's and the pair's current-factor mismatch count less at
* the input. First cuts: 4 um / 0.13 um decided in 1.9 ns with sigma(offset) above 3 mV;
* 1 um / 0.5 um gave 1.7 mV at ff_hot (5 seeds); this one 1.2 mV there, 29 ns at ss_cold.
XMT tail clkb VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input filters: kickback. When the tail turns on, the pair's sources jump about 0.6 V and
* push about 50 fC through Cgs into each gate. Behind unequal source impedances (OUT: the
* OTA and 0.5 pF; VREF: 1 kohm) that common kick became a differential error of tens of mV
* within the 1 ns integration phase, and a 1 mV input decided wrong (first cut, without the
* filters). Each gate now has its own 0.6 pF cap_cmim behind a 100 kohm rhigh: the kick
* lands on equal local capacitors (common mode, ~60 mV), and both sources are hidden behind
* tau = 60 ns, far longer than the decision. The filters also keep the kick off OUT and VREF.
* rhigh 0.5 x 34 um = 74 squares = 100 kohm; cap_cmim 20 x 20 um = 0.6 pF.
XRF1 inp gp VSS rhigh w=0.5u l=34u b=0
XRF2 inm gm VSS rhigh w=0.5u l=34u b=0
XCF1 gp VSS cap_cmim w=20u l=20u
XCF2 gm VSS cap_cmim w=20u l=20u

* input pair: Avt(p) 2.2 mV um: W L = 14 x 1.4 = 19.6 um2 gives sigma(dVth) =
* sqrt(2) 2.2 / sqrt(19.6) = 0.70 mV for the pair. Input-referred shares of the others,
* from +10 mV gate steps at tt: M3/M4 0.25, M5/M6 0.18, MR3/MR4 0.035, MR1/MR2 0.004;
* with their areas below: 0.40, 0.29, 0.19 mV. Sum 0.88 mV (budget 1.5 mV).
XM1 d1 gp tail VDDA sg13_lv_pmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XM2 d2 gm tail VDDA sg13_lv_pmos w=14u l=1.4u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* cross-coupled pMOS (sources at the pair's drains) and nMOS to VSS: the regenerative latch.
* pMOS 4 um / 1 um (4 um2), nMOS 6 um / 2 um (12 um2): the nMOS pair engages early in a
* pMOS-input StrongARM (share 0.48 at 4 um2), so it is the larger. Regeneration stays
* fast enough: about 29 ns at ss_cold for 1 mV with this tail (limit 50 ns).
XM3 o1 o2 d1 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 o2 o1 d2 VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 o1 o2 VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6 o2 o1 VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* reset (clk low, clkb high): outputs and the pair's drains to VSS. They have 90 us to
* discharge; their release moments at the clkb edge differ with their Vth, so the drains'
* (share 0.094 at 0.065 um2 in the first cut) are 1 um / 1 um, the outputs' 0.5 / 0.5 um.
XMR1 o1 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 o2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 d1 clkb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 d2 clkb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* o2 rises when inp > inm (M1 at the higher gate conducts less). Equal inverters load o1 and
* o2 alike (symmetry keeps the latch's offset low) and give active-low set/reset.
XMI1P o1b o1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1N o1b o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P o2b o2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N o2b o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND SR latch: o2b low sets qi = 1, o1b low resets it; both high (reset phase) holds.
* qi = NAND(o2b, qib), qib = NAND(o1b, qi). Minimum-size static gates: no static current.
XMA1 qi o2b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 qi qib VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 qi o2b na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 na qib VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1 qib o1b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 qib qi VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 qib o1b nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 nb qi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output: two inverters from qi (the latch sees one small gate), the last sized to drive the
* logic's input and its wire (about 20 fF) in about 1 ns
XMO1P qb qi VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1N qb qi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P q qb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMO2N q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads (estimated, symmetric)
XW1 d1 VSS cparasitic c=1f
XW2 d2 VSS cparasitic c=1f
XW3 o1 VSS cparasitic c=1f
XW4 o2 VSS cparasitic c=1f
XW5 tail VSS cparasitic c=1f
XW6 clkb VSS cparasitic c=2f
.ends kaudet_cmp
