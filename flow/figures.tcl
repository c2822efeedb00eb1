# one corner a session, because with both loaded the strobe's latency mixes them
set corner $::env(EUPNIX_CORNER)
define_corners $corner
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty -corner $corner $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(EUPNIX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set reports $::env(REPORTS_DIR)
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded > $reports/eupnix_paths_$corner.rpt
check_setup -verbose > $reports/eupnix_check_setup_$corner.rpt
report_check_types -max_slew -max_capacitance -violators > $reports/eupnix_electrical_$corner.rpt

proc slack_ns { side } {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if { abs($slack) > 1e3 } {
    error "no constrained $side path at $::corner"
  }
  return [format %.4f $slack]
}

set block [ord::get_db_block]
set micron [expr { double([$block getDbUnitsPerMicron]) }]
set die [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] eq "CORE" } {
    incr cells
  }
}

set out [open $reports/eupnix_figures_$corner.txt w]
puts $out "setup_slack_ns [slack_ns max]"
puts $out "hold_slack_ns [slack_ns min]"
puts $out "slew_violations [sta::max_slew_violation_count]"
puts $out "capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "antenna_violations [check_antennas]"
puts $out "cells $cells"
puts $out "die_width_um [format %.2f [expr { [$die dx] / $micron }]]"
puts $out "die_height_um [format %.2f [expr { [$die dy] / $micron }]]"
close $out
