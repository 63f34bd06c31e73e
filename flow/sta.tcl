# Routed timing at one corner

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early 0.95 $kind
  set_timing_derate -late 1.05 $kind
}

# Load the parasitics
# The flow writes no SPEF when it has no extraction rules, so its own RC
# estimate from placement stands in and is named in the output.
if {[file exists $::env(STA_SPEF)]} {
  read_spef $::env(STA_SPEF)
  puts "Parasitics: SPEF $::env(STA_SPEF)"
} else {
  source $::env(STA_SETRC)
  estimate_parasitics -placement
  puts "Parasitics: the flow's RC estimate from placement"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
