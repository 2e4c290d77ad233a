# sg13g2_dllrq_1, latch transparent while GATE_N is low, active-low reset

cell = "sg13g2_dllrq_1"
attributes = [["cell_footprint", '"dllrq"']]

[[pin]]
name = "D"
direction = "input"
capacitance_state = "GATE_N=1 RESET_B=1"

[[pin]]
name = "GATE_N"
direction = "input"
attributes = [["clock", "true"]]
capacitance_state = "D=0 RESET_B=1"

[[pin]]
name = "RESET_B"
direction = "input"
capacitance_state = "D=0 GATE_N=1"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[group]]
kind = "latch"
args = ["IQ", "IQN"]
attributes = [["clear", '"!RESET_B"'], ["data_in", '"D"'], ["enable", '"!GATE_N"']]

# D to Q while transparent
[[delay]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"

[[delay.state]]
name = "GATE_N=0"
init = "D=0 GATE_N=0 RESET_B=1"
events = ["D=1 rise", "D=0 fall"]

# GATE_N opening onto a new D
[[delay]]
pin = "Q"
related_pin = "GATE_N"
timing_type = "falling_edge"
timing_sense = "non_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "D follows"
init = "D=0 GATE_N=0 RESET_B=1"
events = ["GATE_N=1", "D=1", "GATE_N=0 rise", "GATE_N=1", "D=0", "GATE_N=0 fall"]

# RESET_B clearing a 1, open or closed
[[delay]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "GATE_N=0 D=1"
init = "D=1 GATE_N=0 RESET_B=1"
events = ["RESET_B=0 fall"]

[[delay.state]]
name = "GATE_N=1 D=1"
init = "D=1 GATE_N=0 RESET_B=1"
events = ["GATE_N=1", "RESET_B=0 fall"]

[[delay.state]]
name = "GATE_N=1 D=0"
init = "D=1 GATE_N=0 RESET_B=1"
events = ["GATE_N=1", "D=0", "RESET_B=0 fall"]

# RESET_B releasing into an open latch with D=1
[[delay]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "preset"
timing_sense = "positive_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "GATE_N=0 D=1"
init = "D=1 GATE_N=0 RESET_B=0"
events = ["RESET_B=1 rise"]

# D against GATE_N rising; Q is the observed output
[[constraint]]
pin = "D"
related_pin = "GATE_N"
timing_type = "setup_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "transition"
target = 1
ref_edge = "data"
keep_until = "end"

[[constraint.edge]]
data = "fall"
state = "RESET_B=1"
output = "Q"
check = "transition"
target = 0
ref_edge = "data"
keep_until = "end"

[[constraint]]
pin = "D"
related_pin = "GATE_N"
timing_type = "hold_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"

[[constraint.edge]]
data = "fall"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 1
keep_until = "end"

# RESET_B releasing before GATE_N closes: Q must follow D=1 and keep it
[[constraint]]
pin = "RESET_B"
related_pin = "GATE_N"
timing_type = "recovery_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "D=1"
output = "Q"
check = "transition"
target = 1
ref_edge = "data"
keep_until = "end"

# RESET_B releasing after GATE_N closes: the cleared Q must stay low
[[constraint]]
pin = "RESET_B"
related_pin = "GATE_N"
timing_type = "removal_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "D=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"

# shipped arcs not measured yet
[[not_built]]
pin = "GATE_N"
related_pin = "GATE_N"
timing_type = "min_pulse_width"
reason = "the pulse-width search is not merged yet"

[[not_built]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
reason = "the pulse-width search is not merged yet"
