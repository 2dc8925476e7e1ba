# Worst slack of the routed SAR at both corners, and its antenna check
set results $::env(RESULTS_DIR)

# the corners and Liberty files that the flow repaired against
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# one line per check, for flow/flow_figures.py
foreach corner $::env(CORNERS) {
  puts "kaudet_slack setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "kaudet_slack hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts "kaudet_antenna [check_antennas]"
