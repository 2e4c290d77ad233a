# clear arc whose state marks a rising output as well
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
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"

[[delay.state]]
name = "GATE_N=0 D=1"
init = "D=1 GATE_N=0 RESET_B=1"
events = ["RESET_B=0 fall", "RESET_B=1 rise"]
