# Routed timing at one corner

foreach name {FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC} {
  if {![file exists $::env($name)]} {
    puts "missing file: $::env($name)"
    exit 1
  }
}

# load the routed design
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design churm_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# derate by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An unconstrained endpoint has no slack, so it must not pass unseen.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops]} {
  puts "constraint check failed"
  exit 1
}
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
