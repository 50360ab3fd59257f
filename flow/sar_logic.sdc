set period 166.667
set port_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# the comparator latches on the falling edge, so cmp has half a period to the next rising edge
set_input_delay $port_budget -clock clk [get_ports {rst_n speed}]
set_input_delay 20 -clock clk -clock_fall [get_ports cmp]
set_output_delay $port_budget -clock clk [all_outputs]

# speed passes a two-stage synchroniser
set_false_path -from [get_ports speed]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5 % derate on every cell and net delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
