# recovery arc with a second data sense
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
pin = "RESET_B"
related_pin = "GATE_N"
timing_type = "recovery_rising"

[[constraint.edge]]
data = "rise"
state = "D=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"

[[constraint.edge]]
data = "fall"
state = "D=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"
