* regulator
.subckt regulator vin vss vout vref sel ibias_ea fb ea_inn sense

* ERROR AMPLIFIER
xea vin vss vref ea_inn gate ibias_ea ea ; folded cascode driving the pass gate

* PASS AND SENSE
xpass vin gate vout sense vss pass_sense ; 80 pass and 4 sense units

* FEEDBACK DIVIDER
xdivider vin vss vout fb sel divider ; 1.2 V and 1.0 V taps

* OVERSHOOT CLAMP
* Off at rest. It sinks VOUT once fb passes vref by about 2%, for load releases faster than the loop.
xclamp vin vss vout fb vref ibias_ea clamp ; shunt at VOUT for fast load releases

.ends regulator
