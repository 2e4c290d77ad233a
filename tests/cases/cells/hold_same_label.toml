# hold arc with two rise edges that results cannot tell apart
cell = "sg13g2_dfrbp_2"

[[pin]]
name = "CLK"
direction = "input"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "Q"
direction = "output"

[[pin]]
name = "Q_N"
direction = "output"

[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"
prelude = ["CLK=1"]

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "transition"
target = 0
ref_edge = "clock"
keep_until = "end"
prelude = ["D=1", "CLK=1"]

[[constraint.edge]]
data = "fall"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 1
keep_until = "end"
prelude = ["CLK=1"]
