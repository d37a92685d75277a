# ----------------------------------------------------------------------------
# constraint.sdc  code clock and port budgets of the decoder
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ORFS reads this first clk_period line for the synthesis target
set clk_period 10.0

set input_max   2.0
set input_min   0.1
set output_max  2.0
set output_min  0.0
set port_load   0.010

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [get_ports {rst_n code[*] test[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $port_load $outputs

# Budgets count from the registers' mean clock arrival once the tree is
# built, so the flow sources this file again after clock tree synthesis.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $input_max  $inputs
set_input_delay  {*}$outside -min $input_min  $inputs
set_output_delay {*}$outside -max $output_max $outputs
set_output_delay {*}$outside -min $output_min $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
