current_design trim_search

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
set asynchronous_inputs [get_ports {rst_n compare_high}]
set block_outputs [get_ports {code[*] compare_enable done}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $block_outputs

# The comparator and the system reset are asynchronous to clk and each passes two flops,
# so they keep a setup bound only and their hold checks are removed.
set_input_delay -clock clk -max 20.0 $asynchronous_inputs
set_input_delay -clock clk -min 0.0 $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Level shifter, comparator and system logic, all in the VOUT domain
set_output_delay -clock clk -max 20.0 $block_outputs
set_output_delay -clock clk -min 0.0 $block_outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
