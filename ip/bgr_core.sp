* bgr_core
.subckt bgr_core a b
r1 a b 1k
.ends bgr_core
