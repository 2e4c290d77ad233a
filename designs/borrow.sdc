# Constraints of borrow.v: the flops on clk, the latch open while clk_n is high
create_clock -name clk -period 1.0 [get_ports clk]
create_clock -name clk_n -period 1.0 -waveform {0.5 1.0} [get_ports clk_n]
set_propagated_clock [all_clocks]
set_input_transition 0.0966 [get_ports {clk clk_n}]
set_case_analysis 1 [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports d]
set_input_transition 0.0966 [get_ports d]
