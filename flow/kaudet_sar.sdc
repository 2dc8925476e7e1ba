# SAR logic constraints for the stock flow
current_design kaudet_sar

# SCLK runs at 100 us in the pixel. We time it at 10 ns so that the slack says something about
# the netlist, since at 100 us every path would pass with microseconds to spare.
set clk_period 10.0
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# 5% derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# buffered inputs, 10 fF loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# cmp settles within 50 ns of CLK rising, at least 150 ns before SCLK, and holds for a frame.
# We time rst_n's recovery and removal with the same 2 ns budgets. The state register keeps
# its binary code (rtl/kaudet_sar.sv), so a release inside that window only delays the
# search by one frame.
set inputs [list [get_ports cmp] [get_ports rst_n]]
set_input_delay -clock sclk -max 2.0 $inputs
set_input_delay -clock sclk -min 0.0 $inputs
set_output_delay -clock sclk -max 2.0 [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]
