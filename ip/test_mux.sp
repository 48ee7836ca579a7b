* test_mux
.subckt test_mux a b
r1 a b 1k
.ends test_mux
