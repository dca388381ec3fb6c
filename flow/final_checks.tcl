# Final timing and antenna checks

source $::env(SCRIPTS_DIR)/util.tcl

# load both corners and the routed decoder
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# count constraint warnings
set setup_report $::env(REPORTS_DIR)/final_check_setup.rpt
check_setup -verbose > $setup_report
set channel [open $setup_report]
set warnings [regexp -all -line {^Warning} [read $channel]]
close $channel
puts "constraint_warnings = $warnings"

# report each corner's worst paths and slack
set timing_report $::env(REPORTS_DIR)/final_timing.rpt
file delete $timing_report
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $timing_report
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $timing_report
  puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -min]]"
}

# count electrical and antenna violations
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"
