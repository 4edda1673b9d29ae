set results $::env(RESULTS)
foreach file [list $results/6_final.v $results/6_final.spef $::env(VCD)] {
  if { ![file readable $file] } {
    puts stderr "power: $file cannot be read"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $results/6_final.sdc
create_clock -name CLK -period $::env(PERIOD) [get_ports CLK]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

read_vcd -scope $::env(SCOPE) $::env(VCD)

report_power -digits 4 > $::env(REPORT)
report_power -instances [get_cells *] > $::env(REPORT).instances
