# Corner timing of the routed logic
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
# Refuse constraints without the three clocks
foreach clock {clk_ref q2 fb} {
  if { [llength [get_clocks -quiet $clock]] != 1 } {
    error "the constraints define no clock $clock"
  }
}
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# Time asynchronous clears too
sta::set_recovery_removal_checks_enabled 1

# Figures for the bench
puts "corner $::env(CORNER_NAME)"
report_units
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Paths for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
