* bgr_amp
.subckt bgr_amp a b
r1 a b 1k
.ends bgr_amp
