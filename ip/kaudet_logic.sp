* kaudet_logic: simulation view of the SAR logic (rtl/kaudet_sar.sv), on VDDD.
* Not a listed cell: benches .include it (through the top kaudet_pixel), e.g.
*   .include $ROOT/ip/kaudet_logic.sp
* Inside: a kit sg13g2_buf_1 on each input, adc_bridge, d_cosim of the compiled RTL
* (Icarus), dac_bridge, and a kit sg13g2_buf_1 (transistors) driving every output.
* Build first: iverilog -g2012 -o build/rtl/kaudet_sar.vvp rtl/kaudet_sar.sv
* signoff finds this d_cosim model in the included file, substitutes $ROOT, copies the
* .vvp into each run folder (as cosim0) and points sim_args there. It also supplies the
* kit's sg13g2_buf_1 subcircuit by itself (no [spice] include: that would define it twice).
* Icarus runs one instance per ngspice process: one kaudet_logic per deck.
* delay = 10 ns from an input event to the outputs (XSPICE default 1 ns): nothing against the
* 9 us between SCLK and the next integration. (A 200 ns delay was tried against ngspice's
* 'timestep too small' stops and did not help: doc/failures.md, 16.)
.model kaudet_sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaudet_sar.vvp"]
+ delay=10n

.subckt kaudet_logic sclk rst_n cmp sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh done sat
+ code5 code4 code3 code2 code1 code0 VDDD VSS

* Input stage: one kit sg13g2_buf_1 per input (the real gate load and threshold that the
* comparator, nov and the bench see), then the bridge on its rail-to-rail output.
Xi_sclk b_sclk sclk VDDD VSS sg13g2_buf_1
Xi_rst_n b_rst_n rst_n VDDD VSS sg13g2_buf_1
Xi_cmp b_cmp cmp VDDD VSS sg13g2_buf_1
* Bridge to digital: one threshold, 0.55 V (in_low = in_high), so that no input ever
* passes through an unknown state (Verilog takes 0->x->1 as two rising edges); 0.55 V is
* near VDDD/2 at every corner (0.54 to 0.66 V) and the buffered inputs swing rail to rail
* in well under 1 ns. 100 ps delay: about one gate delay of the input stage.
Aadc [b_sclk b_rst_n b_cmp] [d_sclk d_rst_n d_cmp] kaudet_logic_adc
.model kaudet_logic_adc adc_bridge in_low=0.55 in_high=0.55 rise_delay=100p fall_delay=100p

* The RTL in Icarus. Port order of module kaudet_sar: inputs rst_n sclk cmp, outputs
* sp[5:0] sn[5:0] done sat code[5:0]; one input list, one output list, MSB first.
Asar [d_rst_n d_sclk d_cmp]
+ [d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sph d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_snh
+  d_done d_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] kaudet_sar_vvp

* Digital to analog at VDDD level, 0.5 ns edges (a gate's own edge); the buffers below
* make the real edges that the pins and the DAC switches see.
Adac [d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sph d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_snh
+     d_done d_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [a_sp4 a_sp3 a_sp2 a_sp1 a_sp0 a_sph a_sn4 a_sn3 a_sn2 a_sn1 a_sn0 a_snh
+     a_done a_sat a_code5 a_code4 a_code3 a_code2 a_code1 a_code0] kaudet_logic_dac
.model kaudet_logic_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.5n t_fall=0.5n input_load=1f

* Kit standard cells (transistors) drive every output: sg13g2_buf_1, 1.12/0.74 um output
* devices, enough for one DAC switch gate pair (< 10 fF) or a 10 fF pin load in < 1 ns.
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
