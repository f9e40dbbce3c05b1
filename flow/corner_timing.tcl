# Timing of the routed block at one corner, with that corner's own extraction

foreach name {FLOW_RESULTS FLOW_SDC CORNER_NAME CORNER_LIB CORNER_RCX CORNER_OUT} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_timing: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_OUT)/$::env(CORNER_NAME).spef
read_spef $::env(CORNER_OUT)/$::env(CORNER_NAME).spef

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Paths for the record
set paths $::env(CORNER_OUT)/$::env(CORNER_NAME)_paths.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
report_clock_latency -clock clk >> $paths

# Electrical violators
# The counts are taken after report_check_types, which sets up the fanout check.
set slew_violations [sta::max_slew_violation_count]
set capacitance_violations [sta::max_capacitance_violation_count]
set fanout_violations [sta::max_fanout_violation_count]

# Port paths and the tree's latency
with_output_to_variable latency { report_clock_latency -clock clk }
if { ![regexp {\n\s*([-0-9.]+)\s+([-0-9.]+)\s+latency\n} $latency all latency_min latency_max] } {
  puts stderr "corner_timing: no clock latency in the report"
  exit 1
}
proc port_slack { args } {
  set ends [find_timing_paths {*}$args]
  if { [llength $ends] == 0 } {
    puts stderr "corner_timing: no path for $args"
    exit 1
  }
  return [expr { [[lindex $ends 0] slack] * 1e9 }]
}
set input_setup [port_slack -from [all_inputs] -path_delay max]
set input_hold [port_slack -from [all_inputs] -path_delay min]
set output_setup [port_slack -to [all_outputs] -path_delay max]
set output_hold [port_slack -to [all_outputs] -path_delay min]

# Signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}

# Summary
set summary [open $::env(CORNER_OUT)/$::env(CORNER_NAME)_summary.rpt w]
puts $summary "corner $::env(CORNER_NAME)"
puts $summary "liberty [file tail $::env(CORNER_LIB)]"
puts $summary "rc [file tail $::env(CORNER_RCX)]"
puts $summary "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $summary "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $summary "unrouted_nets $unrouted"
puts $summary "slew_violations $slew_violations"
puts $summary "capacitance_violations $capacitance_violations"
puts $summary "fanout_violations $fanout_violations"
puts $summary "clock_latency_min_ns $latency_min"
puts $summary "clock_latency_max_ns $latency_max"
puts $summary "input_setup_slack_ns [format %.4f $input_setup]"
puts $summary "input_hold_slack_ns [format %.4f $input_hold]"
puts $summary "output_setup_slack_ns [format %.4f $output_setup]"
puts $summary "output_hold_slack_ns [format %.4f $output_hold]"
close $summary
