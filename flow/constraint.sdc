current_design trim_search

# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS
# The StrongARM latch changes 3 to 7 ns after the rising edge, and trim_search
# takes high on the falling edge.
set_input_delay -clock clk -max 7 [get_ports high]
set_input_delay -clock clk -min 3 [get_ports high]
set_input_delay -clock clk -max 1000 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# OUTPUTS
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
