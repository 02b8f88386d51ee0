###############################################################################
# Created by write_sdc
###############################################################################
current_design pulse_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name prf_clk -period 8.0130 [get_ports {clk}]
set_clock_transition 0.1000 [get_clocks {prf_clk}]
set_clock_uncertainty 0.0500 prf_clk
set_propagated_clock [get_clocks {prf_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0250
