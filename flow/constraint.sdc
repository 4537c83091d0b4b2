current_design srx_cal

set clk_period 200.0
set io_fraction 0.2

# FDIV is the tank divided by 16, at most 2.82 GHz / 16
set fdiv_period 5.67

create_clock -name qclk -period $clk_period [get_ports qclk]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
set_clock_uncertainty 0.1 [get_clocks {qclk fdiv}]

set_input_delay [expr {$clk_period * $io_fraction}] -clock qclk [get_ports {rst_n start ch[*] dout}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock qclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start ch[*] dout}]
set_load 0.02 [all_outputs]

# The window enable enters the fdiv domain through two flops, and the count and the acknowledge come back
# through two qclk flops or are read three qclk periods after they stop. Each crossing must arrive within one
# period of the clock that captures it; the clocks have no phase relation, so hold is not checked across them.
set_max_delay $fdiv_period -from [get_clocks qclk] -to [get_clocks fdiv]
set_max_delay $clk_period -from [get_clocks fdiv] -to [get_clocks qclk]
set_false_path -hold -from [get_clocks qclk] -to [get_clocks fdiv]
# FDIV is held low while TUNE is low, as it is from reset until a tuning starts, so the fdiv domain never
# leaves reset against a running clock.
set_false_path -from [get_ports rst_n] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks qclk]

# 5% on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
