a node held by capacitors alone
v1 a 0 1
r1 a b 1k
c1 b c 1p
c2 c 0 1p
.end
