* divider
.subckt divider vin vss vout fb sel

* STRING
* Twenty equal rppd units of about 12 kOhm, so both ratios are unit counts (15/20 and 18/20).
xunit1 vss bottom1 vss rppd w=0.5u l=23u b=0 ; unit of the 240 kOhm string, 5 uA at 1.2 V
xunit2 bottom1 bottom2 vss rppd w=0.5u l=23u b=0 ; string unit
xunit3 bottom2 bottom3 vss rppd w=0.5u l=23u b=0 ; string unit
xunit4 bottom3 bottom4 vss rppd w=0.5u l=23u b=0 ; string unit
xunit5 bottom4 bottom5 vss rppd w=0.5u l=23u b=0 ; string unit
xunit6 bottom5 bottom6 vss rppd w=0.5u l=23u b=0 ; string unit
xunit7 bottom6 bottom7 vss rppd w=0.5u l=23u b=0 ; string unit
xunit8 bottom7 bottom8 vss rppd w=0.5u l=23u b=0 ; string unit
xunit9 bottom8 bottom9 vss rppd w=0.5u l=23u b=0 ; string unit
xunit10 bottom9 bottom10 vss rppd w=0.5u l=23u b=0 ; string unit
xunit11 bottom10 bottom11 vss rppd w=0.5u l=23u b=0 ; string unit
xunit12 bottom11 bottom12 vss rppd w=0.5u l=23u b=0 ; string unit
xunit13 bottom12 bottom13 vss rppd w=0.5u l=23u b=0 ; string unit
xunit14 bottom13 bottom14 vss rppd w=0.5u l=23u b=0 ; string unit
xunit15 bottom14 tap_1v2 vss rppd w=0.5u l=23u b=0 ; string unit, 15 of 20 below the 1.2 V tap
xunit16 tap_1v2 middle1 vss rppd w=0.5u l=23u b=0 ; string unit
xunit17 middle1 middle2 vss rppd w=0.5u l=23u b=0 ; string unit
xunit18 middle2 tap_1v0 vss rppd w=0.5u l=23u b=0 ; string unit, 18 of 20 below the 1.0 V tap
xunit19 tap_1v0 top1 vss rppd w=0.5u l=23u b=0 ; string unit
xunit20 top1 vout vss rppd w=0.5u l=23u b=0 ; string unit

* FEED-FORWARD CAPACITORS
* They make the string a capacitive divider of the same ratios, so fb has no pole of its own.
xfeed_top vout tap_1v0 cap_cmim w=73u l=73u ; 8 pF, nine times the load on tap_1v0
xfeed_middle tap_1v0 tap_1v2 cap_cmim w=52u l=52u ; 4 pF, with xfeed_top three times the load on tap_1v2

* SELECT INVERTER
xselect_p select_b sel vin vin sg13_hv_pmos w=2u l=0.5u ng=1 ; gm/ID 4 at L=0.5u (tt table), static logic, gate at VIN
xselect_n select_b sel vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; gm/ID 4 at L=0.6u (tt table), static logic, gate at VIN

* TAP SWITCHES
xswitch_1v2_n tap_1v2 sel fb vss sg13_hv_nmos w=4u l=0.6u ng=1 ; gm/ID 4 at L=0.6u (tt table), about 1 kOhm on, no DC current
xswitch_1v2_p tap_1v2 select_b fb vin sg13_hv_pmos w=4u l=0.5u ng=1 ; gm/ID 4 at L=0.5u (tt table), parallel half of the gate
xswitch_1v0_n tap_1v0 select_b fb vss sg13_hv_nmos w=4u l=0.6u ng=1 ; gm/ID 4 at L=0.6u (tt table), about 1 kOhm on, no DC current
xswitch_1v0_p tap_1v0 sel fb vin sg13_hv_pmos w=4u l=0.5u ng=1 ; gm/ID 4 at L=0.5u (tt table), parallel half of the gate

* WIRE LOADS
cwire_fb fb vss 30f ; fb route to the EA and the test mux

.ends divider
