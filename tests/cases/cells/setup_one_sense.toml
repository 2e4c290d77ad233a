# setup arc with the rise edge only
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

[[constraint]]
pin = "D"
related_pin = "GATE_N"
timing_type = "setup_rising"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"
