set corner $::env(COUNTER_CORNER)
set report $::env(REPORTS_DIR)/7_$corner.rpt

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# parasitics after the SDC, whose port loads would otherwise be timed wrongly
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# a register left without a clock would drop out of the slacks
set registers [llength [all_registers -cells]]
set clocked [llength [all_registers -cells -clock [all_clocks]]]
if {$clocked != $registers} {
  error "[expr {$registers - $clocked}] of $registers registers have no clock"
}

set fields {slew cap fanout}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields $fields > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields $fields >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

set file [open $report a]
puts $file "worst setup slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $file "worst hold slack [sta::format_time [sta::worst_slack_cmd min] 4]"
close $file
