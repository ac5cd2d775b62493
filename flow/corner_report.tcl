# ------------------------------------------------------------------------------
# corner_report.tcl  --  routed timing at one library corner
# ------------------------------------------------------------------------------

proc section {report title} {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

set report $::env(KIMPAD_REPORT)
close [open $report w]

# ---------------------------------------------------------------- design
read_liberty $::env(KIMPAD_LIB)
read_db      $::env(KIMPAD_ODB)
read_spef    $::env(KIMPAD_SPEF)

set ::clock_tree_built 1
source $::env(KIMPAD_SDC)

# ---------------------------------------------------------------- reports
section $report "corner"
set file [open $report a]
puts $file "corner $::env(KIMPAD_CORNER)"
puts $file "liberty [file tail $::env(KIMPAD_LIB)]"
close $file

section $report "report_clock_properties"
report_clock_properties >> $report

section $report "report_worst_slack -max"
report_worst_slack -max -digits 4 >> $report

section $report "report_worst_slack -min"
report_worst_slack -min -digits 4 >> $report

section $report "report_checks -path_delay max"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report

section $report "report_checks -path_delay min"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report

section $report "report_check_types -violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# The two capture paths share no data, so both of these must be empty.
section $report "report_checks rising to falling clk_cco"
report_checks -from [all_registers -rise_clock clk_cco] -to [all_registers -fall_clock clk_cco] \
  -unconstrained >> $report

section $report "report_checks falling to rising clk_cco"
report_checks -from [all_registers -fall_clock clk_cco] -to [all_registers -rise_clock clk_cco] \
  -unconstrained >> $report
