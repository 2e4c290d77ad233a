# Constraints of two_stage.v
create_clock -name clk -period 1.0 [get_ports clk]
set_input_transition 0.0966 [get_ports clk]
set_case_analysis 1 [get_ports rst_n]
