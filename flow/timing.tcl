# hb_seq timing at one Liberty corner
# Run by openroad with FLOW_RESULTS (the flow's results folder), FLOW_LIB and FLOW_SDC set.
foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# Load the routed block with its extracted wires
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Apply the derate here too, so the judgement never depends on what the constraints say
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
puts "setup_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_ns = [format %.4f [sta::worst_slack -min]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
