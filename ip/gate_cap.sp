* gate_cap
.subckt gate_cap gate vss

* UNITS
* Above the loop's bandwidth the gate is a divider of the pass device's Cgd against the gate's
* capacitance to vss, so these units beside Cp raise the rejection at 10 MHz. They also slow the
* loop, whose unity-gain frequency falls from about 1.8 to 1.4 MHz at tt.
xunit1 gate vss cap_cmim w=50u l=50u ; 3.75 pF, the MIM unit of Cp, under the kit's 5625 um2 a device
xunit2 gate vss cap_cmim w=50u l=50u ; 3.75 pF
xunit3 gate vss cap_cmim w=50u l=50u ; 3.75 pF, three units give 20.3 dB at 10 MHz at fast_hot

* WIRE LOADS
cwire_gate gate vss 20f ; route from the pass gate bus

.ends gate_cap
