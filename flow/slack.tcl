# Slack of the routed logic per corner

# Load the design, constraints and parasitics
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
# The platform has one set of extraction rules and no max-RC set, so every corner shares these parasitics.
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Print the worst slack
foreach corner {slow fast} {
  puts [format "slack: %s setup_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "slack: %s hold_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Estimate power at the typical corner with the flow's default activities
puts "Corner: typical"
report_power -corner typical

# Log the worst paths
foreach corner {slow fast} {
  puts "slack: worst setup path at $corner"
  report_checks -path_delay max -corner $corner -format full_clock -digits 3
  puts "slack: worst hold path at $corner"
  report_checks -path_delay min -corner $corner -format full_clock -digits 3
}
