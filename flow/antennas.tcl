read_db $::env(RESULTS)/6_final.odb

set nets [check_antennas]

set report [open $::env(REPORT) w]
puts $report "antenna_nets = $nets"
close $report
