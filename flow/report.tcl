# Worst slack of the routed SAR at both corners, and its antenna check
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
source $platform/setRC.tcl
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# one line per check, for flow/flow_figures.py
foreach corner {slow fast} {
  puts "kaudet_slack setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "kaudet_slack hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts "kaudet_antenna [check_antennas]"
