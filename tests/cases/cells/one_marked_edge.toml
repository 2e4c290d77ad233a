# description whose delay state marks only a rising output edge
cell = "sg13g2_lgcp_1"

[[pin]]
name = "CLK"
direction = "input"

[[pin]]
name = "GATE"
direction = "input"

[[pin]]
name = "GCLK"
direction = "output"

[[delay]]
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"

[[delay.state]]
name = "GATE=1"
init = "CLK=0 GATE=1"
events = ["CLK=1 rise", "CLK=0"]
