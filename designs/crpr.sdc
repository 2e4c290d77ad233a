# Constraints of crpr.v: one clock, the gate enabled and the reset released
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.0966 [get_ports clk]
set_case_analysis 1 [get_ports en]
set_case_analysis 1 [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports d]
set_input_transition 0.0966 [get_ports d]
