current_design adc_ctrl

# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# SYNCHRONOUS PORTS
# Budgets count from the edge at the clk port, which is where the bench and the host see the clock.
set synchronous_inputs [get_ports {gain[*] offset[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $synchronous_inputs
set_input_delay -clock clk -min 0.0 $synchronous_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# comp, ovl, sum_high, ready and start each feed a two-flop synchroniser, and rst_n clears the reset synchroniser,
# whose output clears every other register. They are given a clock only so that they have a
# startpoint, then bounded on the wire to their loads, with no hold or removal check, because their
# edges never keep to the clock.
set asynchronous_inputs [get_ports {comp ovl sum_high ready start rst_n}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 5.0
set_false_path -hold -from $asynchronous_inputs
