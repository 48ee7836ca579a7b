* regulator
.subckt regulator vin vss vout vref sel ibias_ea fb ea_inn sense

* ERROR AMPLIFIER
xea vin vss vref ea_inn gate ibias_ea ea

* PASS AND SENSE
xpass vin gate vout sense vss pass_sense

* FEEDBACK DIVIDER
xdivider vin vss vout fb sel divider

.ends regulator
