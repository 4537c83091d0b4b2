current_design srx_search

set clk_period 200.0
set io_fraction 0.2

create_clock -name qclk -period $clk_period [get_ports qclk]
set_clock_uncertainty 0.1 [get_clocks qclk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock qclk [get_ports {rst_n start loud}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock qclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start loud}]
set_load 0.02 [all_outputs]

# 5% on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
