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

# ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator's latch settles cmp t_d (at least 200 ns) before SCLK rises and holds it a
# frame, and the bench moves RST_N away from SCLK's edges. 2 ns budgets on a 10 ns clock are
# far tighter than that, and they keep recovery and removal on rst_n timed.
set inputs [list [get_ports cmp] [get_ports rst_n]]
set_input_delay -clock sclk -max 2.0 $inputs
set_input_delay -clock sclk -min 0.0 $inputs
set_output_delay -clock sclk -max 2.0 [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]
