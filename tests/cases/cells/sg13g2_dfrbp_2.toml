# sg13g2_dfrbp_2, rising-edge flip-flop with active-low reset, Q and Q_N

cell = "sg13g2_dfrbp_2"
attributes = [["cell_footprint", '"dfrbp"']]

[[pin]]
name = "CLK"
direction = "input"
attributes = [["clock", "true"]]
capacitance_state = "D=0 RESET_B=1"

[[pin]]
name = "D"
direction = "input"
attributes = [["nextstate_type", '"data"']]
capacitance_state = "CLK=0 RESET_B=1"

[[pin]]
name = "RESET_B"
direction = "input"
capacitance_state = "CLK=0 D=0"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[pin]]
name = "Q_N"
direction = "output"
function = "IQN"

[[group]]
kind = "ff"
args = ["IQ", "IQN"]
attributes = [["clear", '"!RESET_B"'], ["clocked_on", '"CLK"'], ["next_state", '"D"']]

# CLK to Q and Q_N, a first clock pulse stores D=0
[[delay]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "RESET_B=1"
init = "CLK=0 D=0 RESET_B=1"
events = ["CLK=1", "CLK=0", "D=1", "CLK=1 rise", "CLK=0", "D=0", "CLK=1 fall"]

[[delay]]
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "RESET_B=1"
init = "CLK=0 D=0 RESET_B=1"
events = ["CLK=1", "CLK=0", "D=1", "CLK=1 fall", "CLK=0", "D=0", "CLK=1 rise"]

# RESET_B clearing a stored 1, with either clock and data level
[[delay]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "CLK=0 D=1"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "CLK=0", "RESET_B=0 fall"]

[[delay.state]]
name = "CLK=0 D=0"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "CLK=0", "D=0", "RESET_B=0 fall"]

[[delay.state]]
name = "CLK=1 D=1"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "RESET_B=0 fall"]

[[delay.state]]
name = "CLK=1 D=0"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "D=0", "RESET_B=0 fall"]

[[delay]]
pin = "Q_N"
related_pin = "RESET_B"
timing_type = "preset"
timing_sense = "negative_unate"
sdf_edges = "start_edge"

[[delay.state]]
name = "CLK=0 D=1"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "CLK=0", "RESET_B=0 rise"]

[[delay.state]]
name = "CLK=0 D=0"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "CLK=0", "D=0", "RESET_B=0 rise"]

[[delay.state]]
name = "CLK=1 D=1"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "RESET_B=0 rise"]

[[delay.state]]
name = "CLK=1 D=0"
init = "CLK=0 D=1 RESET_B=1"
events = ["CLK=1", "D=0", "RESET_B=0 rise"]

# D against CLK rising; a first clock pulse stores the old D in Q
[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "transition"
target = 1
ref_edge = "clock"
keep_until = "end"
prelude = ["CLK=1"]

[[constraint.edge]]
data = "fall"
state = "RESET_B=1"
output = "Q"
check = "transition"
target = 0
ref_edge = "clock"
keep_until = "end"
prelude = ["CLK=1"]

[[constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 0
keep_until = "end"
prelude = ["CLK=1"]

[[constraint.edge]]
data = "fall"
state = "RESET_B=1"
output = "Q"
check = "steady"
target = 1
keep_until = "end"
prelude = ["CLK=1"]

# RESET_B releasing before CLK rises: the edge must still capture D=1
# The prelude pulses the clock under reset, so that the reference run starts
# from the cleared Q and releases RESET_B only after it.
[[constraint]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
sdf_edges = "both_edges"

[[constraint.edge]]
data = "rise"
state = "D=1"
output = "Q"
check = "transition"
target = 1
ref_edge = "clock"
keep_until = "end"
prelude = ["CLK=1"]

# RESET_B releasing after CLK rises: the cleared Q must stay low
[[constraint]]
pin = "RESET_B"
related_pin = "CLK"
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
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
reason = "the pulse-width search is not merged yet"

[[not_built]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
reason = "the pulse-width search is not merged yet"
