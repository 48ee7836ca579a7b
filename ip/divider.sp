* divider
.subckt divider a b
r1 a b 1k
.ends divider
