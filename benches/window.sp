reference filter window, vref swept across vbg with the core mirror biased as in the bandgap
* The filter cell alone, with vbg held at 0.9 V and vref forced, so that the trip points are the
* comparator's own, free of the filter's rshunt offset.

* SUPPLY AND MIRROR
* A copy of a core branch device carries the branch's 5.9 uA and sets mirror_gate.
vsupply vin 0 {vdd}
xmbranch mirror_gate mirror_gate vin vin sg13_hv_pmos w=24u l=8u ng=2
ibranch mirror_gate 0 5.9u

* REFERENCE AND FILTER NODE
vbg vbg 0 0.9
vref vref 0 0.9

xdut vin 0 vbg vref mirror_gate ref_filter

* SWEEP
* vref from 6% under to 6% over vbg, in 0.1 mV steps.
.dc vref 0.846 0.954 0.1m
.control
save v(xdut.outside) v(vin) v(vref)
run
let half = v(vin)[0]/2
meas dc lower_trip_v find v(vref) when v(xdut.outside)=$&half fall=1
meas dc upper_trip_v find v(vref) when v(xdut.outside)=$&half rise=1
let window_lower_pct = (0.9 - lower_trip_v)/0.9*100
let window_upper_pct = (upper_trip_v - 0.9)/0.9*100
print window_lower_pct window_upper_pct
.endc
.end
