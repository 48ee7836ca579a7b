* regulator
.subckt regulator vin vss vout vref sel ibias_ea fb ea_inn sense

* ERROR AMPLIFIER
xea vin vss vref ea_inn gate ibias_ea ea ; folded cascode driving the pass gate

* PASS AND SENSE
xpass vin gate vout sense vss pass_sense ; 80 pass and 4 sense units

* FEEDBACK DIVIDER
xdivider vin vss vout fb sel divider ; 1.2 V and 1.0 V taps

* OVERSHOOT CLAMP
* Off at rest. It trips on VOUT itself at 1.224 V in both selections. vout and the clamp's sense are the clamp loop's break.
xclamp vin vss vout vref ibias_ea vout clamp ; one-shot fast shunt and a slow shunt regulator at 1.26 V

.ends regulator
