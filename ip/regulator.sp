* regulator
.subckt regulator vin vss vout vref sel ibias_ea fb ea_inn sense kelvin shunt

* ERROR AMPLIFIER
xea vin vss vref ea_inn gate ibias_ea ea ; folded cascode driving the pass gate

xgate_cap gate vss gate_cap ; 11.25 pF beside Cp, for the rejection at 10 MHz

* PASS AND SENSE
xpass drain gate source sense_units vss pass_sense ; 80 pass and 4 sense units

* BUS RESISTANCE
* Extraction is capacitance only, so the resistance of the array's buses stands here. The values are
* computed by layout/pass_sense.py from the drawn widths and lengths and the kit's sheet resistance,
* and make layout prints them. kelvin is the source plate's centre, where the divider and the
* monitor's OTA sense the pass source.
rdrain_bus vin drain 0.0614 ; drain bus, vin pin to the units
rsource_bus source kelvin 0.0057 ; source plate, units to the Kelvin tap
rkelvin_bus kelvin vout 0.0029 ; source plate, Kelvin tap to the vout pin
rsense_bus sense_units sense 0.2164 ; sense route, sense units to the sense pin

* FEEDBACK DIVIDER
xdivider vin vss kelvin fb sel divider ; 1.2 V and 1.0 V taps

* OVERSHOOT CLAMP
* Off at rest. It trips on VOUT itself at 1.224 V in both selections.
xclamp vin vss vout vref ibias_ea shunt clamp ; one-shot fast shunt and a slow shunt regulator at 1.26 V

.ends regulator
