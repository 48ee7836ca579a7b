* pass_sense
.subckt pass_sense a b
r1 a b 1k
.ends pass_sense
