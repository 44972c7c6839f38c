# Worst slack of the routed sequencer at each corner, from the flow's own extraction
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The project's SDC, not the flow's rewritten copy, so that the derates are the ones written down.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# check_setup passes an input with no input delay, whose paths are then not timed at all
foreach port [get_ports -filter "direction == input"] {
  if { [get_name $port] != "clk" && [llength [find_timing_paths -from $port -path_delay max]] == 0 } {
    puts "unconstrained input [get_name $port]"
  }
}

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -fields {slew cap} -digits 3
  report_checks -scenes $corner -path_delay min -fields {slew cap} -digits 3
  puts "slack $corner setup [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.3f [sta::worst_slack -corner $corner -min]]"
}
