current_design ctrl

# CLOCK
# The flow reads the period for abc from a line "set clk_period".
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# BUS
# The CPU launches wr_en, wdata and the synchronised rst_n from its own registers, and reads rdata back.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
