# ladlux_ctrl constraints
current_design ladlux_ctrl

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Input timing
set_input_delay -clock clk -max 5.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 1.0 [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# The reset is released through the two-stage start chain, so its pin is not timed.
set_false_path -from [get_ports rst_n]

# Output timing
# The outputs drive level shifters (about 30 fF of thick-oxide gates with the
# route), and half a period is kept for the shifter to flip.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.04 [all_outputs]

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
