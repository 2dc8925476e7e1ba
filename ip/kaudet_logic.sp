* kaudet_logic: simulation view of the SAR logic, on VDDD
* signoff substitutes $ROOT, copies the compiled .vvp into each run folder and supplies the
* kit's sg13g2_buf_1 itself, so this file includes no kit netlist, which would define it twice.
* Icarus runs one instance per ngspice process, so a deck holds one kaudet_logic.
* 10 ns delay, against 9 us from SCLK to integration
* A 200 ns delay did not help against 'timestep too small' stops (doc/failures.md, 16).
.model kaudet_sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaudet_sar.vvp"]
+ delay=10n

.subckt kaudet_logic sclk rst_n cmp sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh done sat
+ code5 code4 code3 code2 code1 code0 VDDD VSS

* input buffers, the real gate load and threshold
Xi_sclk b_sclk sclk VDDD VSS sg13g2_buf_1
Xi_rst_n b_rst_n rst_n VDDD VSS sg13g2_buf_1
Xi_cmp b_cmp cmp VDDD VSS sg13g2_buf_1
* to digital, one threshold at 0.55 V, 100 ps
* One threshold, so that no input passes through x, which Verilog takes as a second rising
* edge. 0.55 V lies near VDDD/2 at every corner, and the buffered inputs swing rail to rail
* in well under 1 ns.
Aadc [b_sclk b_rst_n b_cmp] [d_sclk d_rst_n d_cmp] kaudet_logic_adc
.model kaudet_logic_adc adc_bridge in_low=0.55 in_high=0.55 rise_delay=100p fall_delay=100p

* the RTL in Icarus
* d_cosim maps each list to the module's ports in declaration order, vectors MSB first.
Asar [d_rst_n d_sclk d_cmp]
+ [d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sph d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_snh
+  d_done d_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] kaudet_sar_vvp

* to analog, 0.5 ns edges
Adac [d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sph d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_snh
+     d_done d_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [a_sp4 a_sp3 a_sp2 a_sp1 a_sp0 a_sph a_sn4 a_sn3 a_sn2 a_sn1 a_sn0 a_snh
+     a_done a_sat a_code5 a_code4 a_code3 a_code2 a_code1 a_code0] kaudet_logic_dac
.model kaudet_logic_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.5n t_fall=0.5n input_load=1f

* kit buffers on every output, 10 fF in under 1 ns
Xb_sp4 sp4 a_sp4 VDDD VSS sg13g2_buf_1
Xb_sp3 sp3 a_sp3 VDDD VSS sg13g2_buf_1
Xb_sp2 sp2 a_sp2 VDDD VSS sg13g2_buf_1
Xb_sp1 sp1 a_sp1 VDDD VSS sg13g2_buf_1
Xb_sp0 sp0 a_sp0 VDDD VSS sg13g2_buf_1
Xb_sph sph a_sph VDDD VSS sg13g2_buf_1
Xb_sn4 sn4 a_sn4 VDDD VSS sg13g2_buf_1
Xb_sn3 sn3 a_sn3 VDDD VSS sg13g2_buf_1
Xb_sn2 sn2 a_sn2 VDDD VSS sg13g2_buf_1
Xb_sn1 sn1 a_sn1 VDDD VSS sg13g2_buf_1
Xb_sn0 sn0 a_sn0 VDDD VSS sg13g2_buf_1
Xb_snh snh a_snh VDDD VSS sg13g2_buf_1
Xb_done done a_done VDDD VSS sg13g2_buf_1
Xb_sat sat a_sat VDDD VSS sg13g2_buf_1
Xb_code5 code5 a_code5 VDDD VSS sg13g2_buf_1
Xb_code4 code4 a_code4 VDDD VSS sg13g2_buf_1
Xb_code3 code3 a_code3 VDDD VSS sg13g2_buf_1
Xb_code2 code2 a_code2 VDDD VSS sg13g2_buf_1
Xb_code1 code1 a_code1 VDDD VSS sg13g2_buf_1
Xb_code0 code0 a_code0 VDDD VSS sg13g2_buf_1
.ends kaudet_logic
