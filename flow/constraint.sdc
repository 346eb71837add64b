# qdac_seq at 64 MS/s: every register on the falling edge, every neighbour on the rising edge
current_design qdac_seq

create_clock -name clk -period 15.625 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set code_engine [get_ports {code_in[*] sign_in rst_n}]
set driver_inputs [get_ports {code[*] sign bb_rst cmp_en}]
set trim [get_ports {trim[*]}]
set done [get_ports done]

# Code engine, launched on the rising edge
# 2 ns covers its flop's clock to output and a clock tree up to 1.5 ns later than ours. The
# minimum takes no credit for any delay outside.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk code_in[*] sign_in rst_n}]
set_input_delay -clock clk -max 2.0 $code_engine
set_input_delay -clock clk -min 0.0 $code_engine

# Comparator's SR latch, strobed by the driver on the rising edge
# The latch decides within 1.6 ns of STB at the slow corner, and 1 ns is allowed from CLK to STB
# through the driver's clock inverters, flop and strobe buffer.
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -max 2.6 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Driver's retiming flops, rising edge
# Their C2MOS master closes two inverter delays after CLK, up to 150 ps at ss_cold, so we ask
# for 0.3 ns of hold and 0.5 ns of setup with the link.
set_output_delay -clock clk -max 0.5 $driver_inputs
set_output_delay -clock clk -min -0.3 $driver_inputs
set_load 0.02 $driver_inputs

# trim to the bank's switches and done off the block, timed as the same half-period path
# trim[4] drives 40 um of switch gate in the bank, about 0.1 pF, and takes the link on top.
set_output_delay -clock clk -max 0.5 [concat $trim $done]
set_output_delay -clock clk -min -0.3 [concat $trim $done]
set_load 0.15 $trim
set_load 0.02 $done
