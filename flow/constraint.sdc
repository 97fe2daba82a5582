current_design sinc3

create_clock -name clk -period 3906.25 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the comparator decides just after the rising edge, and the falling edge captures bs
set_input_delay {*}$outside -max 200 [get_ports bs]
set_input_delay {*}$outside -min 0 [get_ports bs]

# Reset is released in step with the clock, so it keeps an input delay and its recovery and
# removal checks rather than a false path.
set_input_delay {*}$outside -max 200 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
