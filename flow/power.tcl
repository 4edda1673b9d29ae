set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $results/6_final.sdc
create_clock -name CLK -period $::env(PERIOD) [get_ports CLK]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

read_vcd -scope $::env(SCOPE) $::env(VCD)

report_power > $::env(REPORT)
report_power -instances [get_cells *] > $::env(REPORT).instances
