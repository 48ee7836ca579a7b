* regulator
.subckt regulator vin vss vout vref sel ibias_ea fb ea_inn sense kelvin shunt

* ERROR AMPLIFIER
xea vin vss vref ea_inn gate ibias_ea ea ; folded cascode driving the pass gate

xgate_cap gate vss gate_cap ; 11.25 pF beside Cp, for the rejection at 10 MHz

* PASS AND SENSE
xpass drain gate source kelvin_route sense_units vss pass_sense ; 80 pass and 4 sense units, Kelvin tap

* BUS RESISTANCE
* Extraction is capacitance only, so the resistance of the array's buses stands here. The values are
* computed by layout/pass_sense.py from the drawn widths and lengths and the kit's sheet resistance,
* and make layout prints them. The divider and the monitor's OTA sense the pass source at kelvin,
* which the array's own Kelvin tap takes from the source plate's centre.
* The extraction has one node for the units' sources and the plate, so the tap's resistor starts at
* the units, 0.0057 Ohm before the tap's place on the plate. The benches thus read 0.11 mV more load
* regulation at 20 mA than the layout gives.
rdrain_bus vin drain 0.0614 ; drain bus, vin pin to the units
rsource_bus source plate 0.0057 ; source plate, units to the Kelvin tap's place
rkelvin_bus plate vout 0.0029 ; source plate, Kelvin tap's place to the vout pin
rkelvin_route kelvin_route kelvin 5.2361 ; Kelvin route, plate to the kelvin pin beside its resistor
rsense_bus sense_units sense 0.2164 ; sense route, sense units to the sense pin

* FEEDBACK DIVIDER
xdivider vin vss kelvin fb sel divider ; 1.2 V and 1.0 V taps

* OVERSHOOT CLAMP
* Off at rest. It trips on VOUT itself at 1.224 V in both selections.
xclamp vin vss vout vref ibias_ea shunt clamp ; one-shot fast shunt and a slow shunt regulator at 1.26 V

.ends regulator
