# deliberately broken description: unclosed array
cell = "sg13g2_lgcp_1"
[[pin]]
name = "CLK"
direction = "input"
attributes = [["clock", "true"
