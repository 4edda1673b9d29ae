current_design sar_ctrl

set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides within 10 ns of the falling edge and starts its reset only after
# CLKC falls, which is never before CLK rises.
set_input_delay -clock CLK -clock_fall -max 10.0 [get_ports DECP]
set_input_delay -clock CLK -min 0.0 -add_delay [get_ports DECP]

# reset from outside the converter, a fifth of the period
set_input_delay -clock CLK -max [expr {$clk_period / 5}] [get_ports RST_N]
set_input_delay -clock CLK -min 0.0 [get_ports RST_N]

# Each output must settle within 5.25 ns of the rising edge, so that the drivers' 26 ns of
# settling ends by the falling edge, when the comparator decides.
set_output_delay -clock CLK -clock_fall -max 26.0 [all_outputs]
set_output_delay -clock CLK -clock_fall -min 0.0 [all_outputs]
