current_design sequencer

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# PHASE comes from the clock generator's divider shortly after the falling edge,
# 0.37 to 0.68 ns on transistors over the corners.
set_input_delay -clock clk -clock_fall -max 5 [get_ports phase]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports phase]

# The clock generator retimes en_a and en_b on the falling edge. The tester
# reads capture and mode_now after the rising edge.
set_output_delay -clock clk -clock_fall -max 2 [get_ports {en_a en_b}]
set_output_delay -clock clk -clock_fall -min -0.5 [get_ports {en_a en_b}]
set_output_delay -clock clk -max 10 [get_ports {capture mode_now[*]}]
set_output_delay -clock clk -min 0 [get_ports {capture mode_now[*]}]

# The tester pins and rst_n are asynchronous and enter through two-flop synchronisers.
# A false path alone would leave their first stages unconstrained. The tester pins
# get a clocked arrival and 20 ns to their first stage instead, which keeps the skew
# between them under one period.
set_input_delay -clock clk 0 [get_ports {test_en mode[*]}]
set_max_delay 20 -from [get_ports {test_en mode[*]}]
set_false_path -hold -from [get_ports {test_en mode[*]}]
set_false_path -from [get_ports rst_n]
