set step $::env(REPORT_STEP)
set prefix $::env(REPORTS_DIR)/7_$step
read_db $::env(RESULTS_DIR)/6_final.odb

# ROUTING CHECK
# The count is taken from the router's markers as well, so an empty report
# can be told from a check that never ran.
if {$step eq "drc"} {
  drt::check_drc -output_file $prefix.rpt
  set count ""
  foreach category [[ord::get_db_block] getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
      set count [$category getMarkerCount]
    }
  }
  if {$count eq ""} {
    error "check_drc left no DRC markers"
  }
  set summary [open $prefix.count w]
  puts $summary "violations $count"
  close $summary
  exit
}

# ONE CORNER
foreach lib $::env([string toupper $step]_LIB_FILES) {
  read_liberty $lib
}
read_spef $::env(RESULTS_DIR)/6_final.spef

# CONSTRAINTS
# The SDC sets loads after the SPEF is read, and OpenSTA times them wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
source $::env(PROJECT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
write_sdc -digits 4 $prefix.sdc

# SLACK
check_setup -verbose > $prefix.checks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > $prefix.paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 >> $prefix.paths
report_worst_slack -max -digits 4 > $prefix.slack
report_worst_slack -min -digits 4 >> $prefix.slack
