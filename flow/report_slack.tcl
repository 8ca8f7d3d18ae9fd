# Worst slacks of the routed sequencer at the slow and fast Liberty corners
set results $::env(SEQFLOW_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SEQFLOW_SLOW_LIB)
read_liberty -corner fast $::env(SEQFLOW_FAST_LIB)
read_sdc $::env(SEQFLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Checks
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
check_setup -verbose

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
    puts "corner $corner setup [format %.3f [sta::worst_slack -corner $corner -max]]\
          hold [format %.3f [sta::worst_slack -corner $corner -min]]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack setup [format %.3f [sta::worst_slack -max]] hold [format %.3f [sta::worst_slack -min]]"
