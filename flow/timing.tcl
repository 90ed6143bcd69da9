# ----------------------------------------------------------------------------
# timing.tcl    routed dll_control timed at one corner
# ----------------------------------------------------------------------------
# One corner is loaded a session, so the clock latencies of the other corner
# never mix into the slack.
set corner $::env(TIMING_CORNER)
set lib_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($lib_key)] } {
  error "no Liberty list $lib_key for corner $corner"
}

# ---------------------------------------------------------------- design
foreach lib_file $::env($lib_key) {
  read_liberty $lib_file
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---------------------------------------------------------------- reports
report_units
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

puts "corner $corner"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_design_area
report_cell_usage
