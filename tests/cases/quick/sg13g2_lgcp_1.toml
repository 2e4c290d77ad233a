# sg13g2_lgcp_1 with its pins only, for tests of run folders and the cache;
# its constraint arcs are listed as not built, so a run on the kit's grids
# simulates the pin capacitances and the 49 points of CLK to GCLK

cell = "sg13g2_lgcp_1"
attributes = [
    ["cell_footprint", '"lgcp"'],
    ["clock_gating_integrated_cell", '"latch_posedge"'],
    ["dont_use", "true"],
]

[[pin]]
name = "CLK"
direction = "input"
attributes = [["clock", "true"], ["clock_gate_clock_pin", "true"]]
capacitance_state = "GATE=0"

[[pin]]
name = "GATE"
direction = "input"
attributes = [["clock_gate_enable_pin", "true"]]
capacitance_state = "CLK=0"

[[pin]]
name = "GCLK"
direction = "output"
state_function = "CLK * int_GATE"
attributes = [["clock_gate_out_pin", "true"]]

[[pin]]
name = "int_GATE"
direction = "internal"
attributes = [["internal_node", '"int_GATE"']]

[[group]]
kind = "statetable"
args = ['"CLK GATE"', '"int_GATE"']
attributes = [["table", '"L L : - : L, L H : - : H, H - : - : N"']]

# CLK to GCLK while enabled
[[delay]]
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"

[[delay.state]]
name = "GATE=1"
init = "CLK=0 GATE=1"
events = ["CLK=1 rise", "CLK=0 fall"]

[[not_built]]
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
reason = "left out of this quick description"

[[not_built]]
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
reason = "left out of this quick description"

[[not_built]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
reason = "left out of this quick description"
