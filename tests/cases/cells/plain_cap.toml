# a 5 fF capacitor on A, and an output Y held low that never switches
cell = "plain_cap"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"

[[delay]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "positive_unate"

[[delay.state]]
name = "alone"
init = "A=0"
events = ["A=1 rise", "A=0 fall"]
