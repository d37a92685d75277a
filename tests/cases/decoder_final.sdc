###############################################################################
# Created by write_sdc
###############################################################################
current_design decoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {word_b[0]$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {word_b[0]$_DFF_PN0_/CLK}] [get_ports {word_b[4]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
