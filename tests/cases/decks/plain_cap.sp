.subckt plain_cap Y A VDD VSS
c1 A VSS 5f
r1 Y VSS 1k
.ends
