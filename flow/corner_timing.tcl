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
close $summary
