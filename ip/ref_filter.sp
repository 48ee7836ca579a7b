* ref_filter
.subckt ref_filter vin vss vbg vref mirror_gate

* LOW-PASS, POLE 80 HZ
* The pole sits below most of the bandgap's flicker noise. rhigh spreads from 0.65 times its typical
* value at fast_hot to 1.4 times at slow_cold, so the pole moves from 130 to 52 Hz.
xrfilter vbg vref vss rhigh w=0.5u l=100u b=214 ; 64 MOhm, 21.6 mm of rhigh, carries no DC current
* Four MIM devices of 72 um by 72 um, under the kit's 5,625 um2 a device, 31.1 pF in all.
xcfilter0 vref vss cap_cmim w=72u l=72u ; 7.8 pF
xcfilter1 vref vss cap_cmim w=72u l=72u ; 7.8 pF
xcfilter2 vref vss cap_cmim w=72u l=72u ; 7.8 pF
xcfilter3 vref vss cap_cmim w=72u l=72u ; 7.8 pF

* BYPASS
* The switch shorts the filter resistor from power-up until the timer below runs out, so vref
* follows the bandgap at its own speed. Its gate is low afterwards, with source and drain at the
* same level, where the switch leaks almost nothing.
xmbypass vbg bypass vref vss sg13_hv_nmos w=2u l=0.6u ng=1 ; about 5 kOhm on at slow_cold, 0.16 us with the capacitor

* TIMER
* A copy of the core mirror charges the timer capacitor, so the timer starts only once the bandgap
* runs, and it ends about 200 us later at tt. The capacitor rests at VIN and the charging device
* then carries no current. When VIN falls, the device's drain junction empties the capacitor into
* VIN, so the next power-up starts the timer again.
xmcharge timer mirror_gate vin vin sg13_hv_pmos w=0.5u l=60u ng=1 ; about 16 nA, 1/300 of a core branch device
xctimer vss timer vss vss sg13_hv_nmos w=20u l=30u ng=1 ; MOS capacitor, about 2 pF in inversion

* SWITCH DRIVE
* Long devices keep the current small while the timer node passes the threshold slowly. Gates see VIN.
xmdrive_p bypass timer vin vin sg13_hv_pmos w=1u l=4u ng=1 ; pulls the switch gate to VIN while the timer runs
xmdrive_n bypass timer vss vss sg13_hv_nmos w=1u l=4u ng=1 ; holds the switch gate at vss at rest

* WIRE LOADS
cwire_timer timer vss 5f ; capacitor to the inverter
cwire_bypass bypass vss 5f ; inverter to the switch gate

.ends ref_filter
