# ==============================================================================
# sta.tcl    Timing of the routed trim search at one corner
# ==============================================================================

# One corner an OpenROAD run: a second corner would mix the clock latencies
read_liberty $::env(CORNER_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(SDC_FILE)
read_spef    $::env(RESULTS_DIR)/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

if {[llength [all_clocks]] != 1 || [llength [all_registers]] == 0} {
  puts "error: no clock or no registers to time"
  exit 1
}
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "corner_setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.3f [worst_slack -min]]"
