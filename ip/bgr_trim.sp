* bgr_trim
.subckt bgr_trim vin vss top trim3 trim2 trim1 trim0

* FIXED SECTION
xrfix top t8 vss rppd w=2u l=135.17u b=7 ; 141.9 kOhm, with the binary section sets 0.9 V at code 7.5

* BINARY SECTION
* The switches sit at the vss end, so each one sees the full VIN on its gate and little on its channel.
xrseg3 t8 t4 vss rppd w=2u l=68.9u b=0 ; 8.94 kOhm, 8 steps
xrseg2 t4 t2 vss rppd w=2u l=34.32u b=0 ; 4.47 kOhm, 4 steps
xrseg1 t2 t1 vss rppd w=2u l=17.02u b=0 ; 2.23 kOhm, 2 steps
xrseg0 t1 vss vss rppd w=2u l=8.376u b=0 ; 1.12 kOhm with 35 Ohm of heads, one step of 0.72%

* SHUNT SWITCHES
* Each on-resistance is 3% of its own segment, so every step and every carry is 0.97 of its segment.
xmswitch3 t8 gate3 t4 vss sg13_hv_nmos w=6.98u l=0.6u ng=1 ; 268 Ohm at VGS 3.3 V, from 1872 Ohm um at tt
xmswitch2 t4 gate2 t2 vss sg13_hv_nmos w=13.96u l=0.6u ng=2 ; 134 Ohm at VGS 3.3 V
xmswitch1 t2 gate1 t1 vss sg13_hv_nmos w=27.9u l=0.6u ng=4 ; 67 Ohm at VGS 3.3 V
xmswitch0 t1 gate0 vss vss sg13_hv_nmos w=55.9u l=0.6u ng=8 ; 33.5 Ohm at VGS 3.3 V

* CODE INVERTERS
* A high trim bit opens its switch and adds its segment, so the output rises with the code.
xmpinv3 gate3 trim3 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum HV inverter, gate sees VIN
xmninv3 gate3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; minimum HV inverter, gate sees VIN
xmpinv2 gate2 trim2 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum HV inverter, gate sees VIN
xmninv2 gate2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; minimum HV inverter, gate sees VIN
xmpinv1 gate1 trim1 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum HV inverter, gate sees VIN
xmninv1 gate1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; minimum HV inverter, gate sees VIN
xmpinv0 gate0 trim0 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; minimum HV inverter, gate sees VIN
xmninv0 gate0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; minimum HV inverter, gate sees VIN

.ends bgr_trim
