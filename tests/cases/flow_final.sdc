###############################################################################
# Created by write_sdc
###############################################################################
current_design qdac_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 15.6250 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp}]
set_input_delay 2.6000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code_in[0]}]
set_load -pin_load 0.1500 [get_ports {trim[4]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
