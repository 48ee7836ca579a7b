* bgr_trim
.subckt bgr_trim a b
r1 a b 1k
.ends bgr_trim
