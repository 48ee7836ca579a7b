sense to pass current ratio with the sense source forced to the pass source, 1 and 20 mA

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* SOURCES
* The monitor holds the sense node at the pass source, so both are forced at 1.2 V.
vvout vout 0 1.2
vsense sense 0 1.2
vgate gate 0 2.5

xdut vin gate vout sense 0 pass_sense

.control
save i(vvout) i(vsense)
dc vgate 1.5 3.6 2m
let pass = i(vvout)
let sensed = i(vsense)
meas dc sense_high find sensed when pass=20m
meas dc sense_low find sensed when pass=1m
let ratio_err_pct = (20*sense_high/20m - 1)*100
print ratio_err_pct
let ratio_err_pct = (20*sense_low/1m - 1)*100
print ratio_err_pct
.endc
.end
