set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5% on every cell and net delay, clock paths included
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(REPORT) w]
puts $report "corner = $::env(CORNER)"
puts $report "liberty = $::env(LIBERTY)"
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $report

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
