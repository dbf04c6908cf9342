# Tuning register constraints

current_design tune_ctrl

# Clock
# 50 MHz: the codes are loaded only when the receiver retunes, so a control-bus
# clock of a few tens of MHz is plenty.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set code_inputs [get_ports {load coarse_in[*] fine_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays, as fractions of the period
set input_max_fraction 0.25
set input_min_fraction 0.05
set output_max_fraction 0.25
set output_min_fraction 0.05
set_input_delay -clock clk -max [expr {$input_max_fraction * $clk_period}] $code_inputs
set_input_delay -clock clk -min [expr {$input_min_fraction * $clk_period}] $code_inputs
set_output_delay -clock clk -max [expr {$output_max_fraction * $clk_period}] [all_outputs]
set_output_delay -clock clk -min [expr {$output_min_fraction * $clk_period}] [all_outputs]

# Asynchronous reset
# rst_n only clears the two-stage reset synchroniser, whose release is retimed to
# clk, so its path is bounded to half a period and has no hold or removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.5 * $clk_period}]
set_false_path -hold -from [get_ports rst_n]
