# lna_ctrl on the SoC's 50 MHz register bus clock

current_design lna_ctrl

# Register bus budgets
# The SoC's bus registers launch on clk and take up to 60% of the period to reach
# our inputs, and its capture of ready needs half of the period after our output.
# Hold is checked with no delay outside the block.
set clk_period 20.0
set input_budget 0.6
set output_budget 0.5
set reset_budget 0.5

create_clock -name clk -period $clk_period [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set bus_inputs [get_ports {we addr wdata[*]}]
set_input_delay {*}$outside -max [expr {$input_budget * $clk_period}] $bus_inputs
set_input_delay {*}$outside -min 0.0 $bus_inputs
set_output_delay {*}$outside -max [expr {$output_budget * $clk_period}] [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# code and pd set the analog bias circuits, which hold no register, so they are
# timed only up to the flip-flops that drive them.
set_false_path -to [get_ports {code[*] pd}]

# rst_n is asynchronous. Its assertion and release are bounded within half a
# period instead of against an edge, and its removal check is dropped.
set_max_delay [expr {$reset_budget * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
