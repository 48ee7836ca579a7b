sense to pass current ratio with the sense pin held on the Kelvin tap through the array's routes, 1 and 20 mA

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* ARRAY AND ITS ROUTES
* The resistors are the regulator's bus resistances, so that the ratio sees the drops that the monitor sees.
xdut vin gate source kelvin_route sense_units 0 pass_sense
rsource_bus source plate 0.0057
rkelvin_bus plate vout 0.0029
rkelvin_route kelvin_route kelvin 5.2361
rsense_bus sense_units sense 0.2164

* LOAD, DIVIDER AND MONITOR
* The load holds the vout pin at 1.2 V. The divider draws its 5 uA through the Kelvin route, and the
* monitor's OTA holds the sense pin on kelvin, here ideally. The pass current is the load's and the
* divider's, since both leave the pass units.
vvout vout 0 1.2
vdivider kelvin divider 0
idivider divider 0 5u
esense sense_drive 0 kelvin 0 1
vsense sense sense_drive 0
vgate gate 0 2.5

.control
save i(vvout) i(vdivider) i(vsense)
dc vgate 1.5 3.6 2m
let pass = i(vvout) + i(vdivider)
let sensed = i(vsense)
meas dc sense_high find sensed when pass=20m
meas dc sense_low find sensed when pass=1m
let ratio_err_20ma_pct = (20*sense_high/20m - 1)*100
let ratio_err_1ma_pct = (20*sense_low/1m - 1)*100
print ratio_err_20ma_pct
print ratio_err_1ma_pct
.endc
.end
