* pass_sense
* Written by ip/pass_sense.py. Edit the script, not this file.
.subckt pass_sense vin gate vout kelvin sense vss

* PASS UNITS
xpass1 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass2 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass3 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass4 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass5 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass6 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass7 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass8 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass9 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass10 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass11 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass12 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass13 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass14 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass15 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass16 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass17 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass18 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass19 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass20 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass21 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass22 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass23 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass24 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass25 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass26 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass27 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass28 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass29 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass30 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass31 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass32 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass33 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass34 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass35 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass36 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass37 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass38 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass39 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass40 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass41 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass42 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass43 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass44 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass45 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass46 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass47 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass48 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass49 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass50 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass51 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass52 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass53 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass54 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass55 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass56 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass57 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass58 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass59 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass60 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass61 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass62 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass63 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass64 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass65 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass66 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass67 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass68 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass69 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass70 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass71 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass72 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass73 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass74 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass75 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass76 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass77 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass78 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass79 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V
xpass80 vin gate vout vss sg13_hv_nmos w=216u l=1u ng=12 ; gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V

* SENSE UNITS
* Same unit as the pass array, so the ratio is 20 to 1 and the four units hold 864 um2 of gate.
xsense1 vin gate sense vss sg13_hv_nmos w=216u l=1u ng=12 ; pass unit copy for 1/20 ratio
xsense2 vin gate sense vss sg13_hv_nmos w=216u l=1u ng=12 ; pass unit copy for 1/20 ratio
xsense3 vin gate sense vss sg13_hv_nmos w=216u l=1u ng=12 ; pass unit copy for 1/20 ratio
xsense4 vin gate sense vss sg13_hv_nmos w=216u l=1u ng=12 ; pass unit copy for 1/20 ratio

* KELVIN TAP
* A resistor of its own, so that the tap is a net apart from vout. It carries only the divider's and the monitor's input current.
xkelvin vout kelvin vss rsil w=6u l=0.5u b=0 ; about 2 Ohm

.ends pass_sense
