* ref_filter
.subckt ref_filter vbg vref vss
xr vbg vref vss rppd w=1u l=50u b=0
xc vref vss cap_cmim w=20u l=20u
.ends ref_filter
