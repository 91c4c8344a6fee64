current_design skew_estimator

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# The column ADC's integrator launches the code and PHASE together on the rising edge.
set_input_delay -clock clk -max 10 [get_ports {adc_code[*] phase}]
set_input_delay -clock clk -min 0.5 [get_ports {adc_code[*] phase}]

# The trim code goes to the clock generator's trim delay and the status to a register
# read by the host, both of which take it within the period.
set_output_delay -clock clk -max 10 [get_ports {trim[*] holding at_limit}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] holding at_limit}]

# enable enters through a two-flop synchroniser. The trim pins are set by the host
# and change only between uses, and the trim register takes them at the next edge.
# Both get a clocked arrival and 20 ns to their first stage, so that no register
# goes untimed.
set_input_delay -clock clk 0 [get_ports {enable code_in[*]}]
set_max_delay 20 -from [get_ports {enable code_in[*]}]
set_false_path -hold -from [get_ports {enable code_in[*]}]
set_false_path -from [get_ports rst_n]
