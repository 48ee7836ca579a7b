* ref_filter
.subckt ref_filter vbg vref vss

* LOW-PASS, POLE 2.2 KHZ
* We take 20 pF, which keeps kT/C at 14 uVrms, and let the resistor carry the rest of the time constant.
xrfilter vbg vref vss rppd w=0.5u l=99.4u b=69 ; 3.6 MOhm in rppd, whose spread is far below that of rhigh
xcfilter0 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF, half of the filter capacitor
xcfilter1 vref vss cap_cmim w=81.6u l=81.6u ; 10 pF, half of the filter capacitor

.ends ref_filter
