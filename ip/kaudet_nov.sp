* kaudet_nov: CLK -> PHI_R (reset switch) and SCLK (logic clock), both delayed by
* t_d = 0.2 to 1 us on both edges, on VDDD. The comparator latches its decision at the
* CLK rising edge; the integrator reset and the logic's code change come t_d later.
*   CLK -> inverter -> rhigh R (about 470 kohm) into cap_cmim C (about 0.9 pF) -> Schmitt
*   trigger (hysteresis: one clean edge from a slow ramp) -> one two-inverter buffer each
*   for phi and sclk. t_d ~ RC ln 2 to RC ln 3 ~ 0.45 us at tt; R +-25%, C +-10% and the
*   trip points move it 0.25 to 0.72 us over the corners and crossings (limits 0.2 to 1 us).
* Junction areas: one finger of width W, diffusion 0.34 um: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt kaudet_nov clk phi sclk VDDD VSS

* input inverter: drives only the 600 kohm resistor, so near minimum; L 0.13 um
XMP0 clkb clk VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN0 clkb clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RC: rhigh (1360 ohm/sq typ, weff = w - 0.04 um): 0.5 um x 160 um = 348 squares = 473 kohm
* (355 to 590 kohm over corners); cap_cmim 24.5 x 24.5 um = 600 um2 = 0.9 pF (+-10%).
* The resistor is folded in layout; wire load small against 0.9 pF.
XR1 clkb rc VSS rhigh w=0.5u l=160u b=0
XC1 rc VSS cap_cmim w=24.5u l=24.5u

* Schmitt trigger (6T): hysteresis keeps one edge from the slow RC ramp. The feedback
* devices set the trip points: P3 0.22 um (weak) and N3 0.4 um were chosen so that the
* rising and falling delays agree within 20% (a first cut with P3 0.5 / N3 0.25 um gave
* 0.51 / 0.35 us at tt).
* Long channels (0.5 um) on the input stacks limit the crowbar current while the ramp is
* slow; it lasts about 0.2 us twice a frame.
XP1 np rc VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 st rc np VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 np st VSS VDDD sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
XN1 nn rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2 st rc nn VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3 nn st VDDD VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* st = CLK delayed (inverter, then the inverting Schmitt)

* phi buffer: two inverters, the last 2 um / 1 um to drive a few tens of fF of switch gate
* in about 1 ns
XMP1 phib st VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 phib st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 phi phib VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 phi phib VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sclk buffer: same; loads one logic input and its wire
XMP3 sclkb st VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 sclkb st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 sclk sclkb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 sclk sclkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads (estimated): the RC node runs along the resistor; st feeds two buffers
XW1 rc VSS cparasitic c=5f
XW2 st VSS cparasitic c=2f
.ends kaudet_nov
