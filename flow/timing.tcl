# SESSION
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)

# PATHS
check_setup -verbose
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}

# WORST SLACK
# Slacks are written in ns for run.sh, which checks and prints them.
set figures [open $::env(SLACK_FILE) w]
foreach {name side} {setup max hold min} {
  foreach corner {slow fast} {
    set slack [sta::worst_slack -corner $corner -$side]
    puts "$name slack at $corner: $slack ns"
    puts $figures "$name $corner $slack"
  }
}
close $figures
