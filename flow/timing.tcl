# Routed timing at one corner

# Load one corner's cells and the routed layout
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF).nominal

# Scale the wire capacitance to the corner
# The flow's extraction rules are nominal only. The kit's min and max rule sets lie about 12% either side, so the
# capacitance unit is scaled by TIMING_C_SCALE before the timer reads the file. Resistance stays nominal.
set channel [open $::env(TIMING_SPEF).nominal]
set text [read $channel]
close $channel
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $::env(TIMING_C_SCALE) PF" text]} {
  error "no '*C_UNIT 1 PF' line in the extracted parasitics"
}
set channel [open $::env(TIMING_SPEF) w]
puts -nonewline $channel $text
close $channel
read_spef $::env(TIMING_SPEF)

# Apply the 5% derate of the slack rows
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check that every path is constrained
set constraints_clean [check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count the standard cells
set count 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]

# Hand the figures to the script
puts "result setup_slack_ns [worst_slack -max]"
puts "result hold_slack_ns [worst_slack -min]"
puts "result constraints_clean $constraints_clean"
puts "result max_slew_violations [sta::max_slew_violation_count]"
puts "result max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "result max_fanout_violations [sta::max_fanout_violation_count]"
puts "result cell_count $count"
puts "result area_um2 [format %.1f $area]"
