read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

set ::clock_tree_built 1
source $::env(LOGIC_SDC)
# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(CORNER_SPEF)

# reports beside the figures
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(CORNER_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $::env(CORNER_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(CORNER_REPORT)
check_setup -verbose >> $::env(CORNER_REPORT)

# each object that check_setup lists
set constraint_problems 0
foreach problem [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  incr constraint_problems [expr {max(1, [llength $problem] - 1)}]
}

# A design with no timed path reports a slack of about 1e30.
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [sta::worst_slack $side]
  if {abs($slack) > 1e3} { error "$name: no timed path" }
  puts "$name = [format %.4f $slack]"
}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "constraint_problems = $constraint_problems"

# the layout, once
if {[info exists ::env(ANTENNA_REPORT)]} {
  puts "antenna_violations = [check_antennas -report_file $::env(ANTENNA_REPORT)]"
}
