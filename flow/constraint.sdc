current_design pulse_ctrl

# prf_clk, 124.8 MHz from a 50 ohm source with 100 ps edges
set clk_period 8.013
create_clock -name prf_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks prf_clk]
set_clock_transition 0.1 [get_clocks prf_clk]

set data_inputs [get_ports {en pol rst_n}]
set_input_transition 0.1 [all_inputs]

# en and pol come from outside, which may take 40 % of the period. For hold
# we take the input as able to change right at the rising edge, although
# the source changes it on the falling edge.
set_input_delay -clock prf_clk -max [expr 0.4 * $clk_period] $data_inputs
set_input_delay -clock prf_clk -min 0.0 $data_inputs

# s_pos, s_neg and s_off drive steer's level shifters beside the block
# (shifter input and 25 um of wire). Steer needs 0.7 ns after them to settle
# within 1.2 ns of the prf_clk edge, so each must arrive 0.5 ns after the
# edge at the clock port. Steer holds nothing, hence no hold budget.
set_load 0.010 [all_outputs]
set_output_delay -clock prf_clk -max [expr $clk_period - 0.5] [all_outputs]
set_output_delay -clock prf_clk -min 0.0 [all_outputs]

# 5 % on-chip variation on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
