# falling_edge arc that measures the rising edge of GATE_N
cell = "sg13g2_dllrq_1"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE_N"
direction = "input"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "Q"
direction = "output"

[[delay]]
pin = "Q"
related_pin = "GATE_N"
timing_type = "falling_edge"
timing_sense = "non_unate"

[[delay.state]]
name = "D follows"
init = "D=0 GATE_N=1 RESET_B=1"
events = ["D=1", "GATE_N=0 rise", "D=0", "GATE_N=1 fall"]
