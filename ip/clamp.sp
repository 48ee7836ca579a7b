* clamp
.subckt clamp vin vss vout vref ibias shunt

* shunt carries the drains of both shunt devices and the Miller capacitor. The level above ties it to
* vout, and every loop through the clamp passes that pair, which is the clamp loop's break.

* TAP STRING
* Twenty-eight equal units put the tap at 20/28 of VOUT whatever sel is, so the shunt amplifier
* holds VOUT at 1.26 V.
xunit28 vout string27 vss rppd w=0.5u l=24.5u b=1 ; rppd unit of about 25 kOhm, 700 kOhm in all, 1.7 uA at 1.2 V
xunit27 string27 string26 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit26 string26 string25 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit25 string25 string24 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit24 string24 string23 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit23 string23 string22 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit22 string22 string21 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit21 string21 tap vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit20 tap string19 vss rppd w=0.5u l=24.5u b=1 ; string unit, 20 of 28 below the tap
xunit19 string19 string18 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit18 string18 string17 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit17 string17 string16 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit16 string16 string15 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit15 string15 string14 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit14 string14 string13 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit13 string13 string12 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit12 string12 string11 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit11 string11 string10 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit10 string10 string9 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit9 string9 string8 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit8 string8 string7 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit7 string7 string6 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit6 string6 string5 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit5 string5 string4 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit4 string4 string3 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit3 string3 string2 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit2 string2 string1 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit1 string1 vss vss rppd w=0.5u l=24.5u b=1 ; string unit

* TAP CAPACITORS
* The tap gets a capacitive divider of the string's ratio, so it follows a 20 ns edge.
xfeed vout tap cap_cmim w=26u l=26u ; 1.0 pF, 2.5 times the load on tap
xfeed_bottom tap vss cap_cmim w=15.5u l=15.5u ; 0.36 pF, with the input gate 1/2.5 of xfeed

* BIAS
xbias_sink shift ibias vss vss sg13_hv_nmos w=1.6u l=4u ng=1 ; gm/ID 10 at L=4u (tt table), 1/10 of the EA bias device, 0.5 uA
xbias_upper pbias pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; gm/ID 19 at L=0.5u (tt table), 0.5 uA, unit of every PMOS source here
xbias_lower shift shift pbias vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, shifts the gate of xlimit down by one VSG

* SHUNT AMPLIFIER
* A two-stage shunt regulator whose second stage is xshunt. It holds tap at vref, which is VOUT at
* 1.26 V. Through xmiller the shunt gate follows VOUT at once, so above the amplifier's unity-gain
* frequency the shunt acts as a diode from VOUT, and the amplifier adds the rest as an integrator.
xtail common pbias vin vin sg13_hv_pmos w=64u l=0.5u ng=16 ; 16 units of xbias_upper, 8 uA
xinput_sense mirror tap common vin sg13_hv_pmos w=40u l=1u ng=2 ; gm/ID 16 at L=1u (tt table), 4 uA, gm 64 uS
xinput_ref gate vref common vin sg13_hv_pmos w=40u l=1u ng=2 ; copy of xinput_sense
xmirror_diode mirror mirror vss vss sg13_hv_nmos w=8u l=2u ng=1 ; gm/ID 11 at L=2u (tt table), 4 uA
xmirror_out gate mirror vss vss sg13_hv_nmos w=8u l=2u ng=1 ; copy of xmirror_diode
xmiller shunt gate cap_cmim w=36u l=36u ; Cm 1.9 pF, about three times the gate load, unity gain near 4 MHz
xshunt shunt gate vss vss sg13_hv_nmos w=400u l=0.45u ng=40 ; gm/ID 6.6 at 5 mA and 16 at 0.5 mA, L=0.45u (tt table)

* GATE FLOOR
* At rest the amplifier's output sinks part of the tail, and xfloor holds the gate near the
* replica's level, where the shunt draws about 12 uA. A push then needs only about 0.35 V more on
* the gate for 5 mA, and the gate never has to climb from ground.
xreplica_feed floor_bias pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 0.5 uA
xfloor_diode floor_bias floor_bias replica vss sg13_hv_nmos w=4u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), same density as xfloor
xreplica replica replica vss vss sg13_hv_nmos w=40u l=0.45u ng=4 ; four fingers of xshunt, 12.5 nA a micron, gm/ID 28
xfloor vin floor_bias gate vss sg13_hv_nmos w=32u l=1u ng=8 ; eight times xfloor_diode for the 3 to 4 uA it sources at rest

* FAST TAP
* The fast tap follows VOUT through a capacitive divider of 3/4 and rests at vref through xfast_dc.
* The fast path thus trips on any rise of about 24 mV faster than some 300 ns, at 1.224 V from
* rest, and lets go once VOUT holds still, so a steady push is left to the shunt amplifier.
xfeed_fast vout tap_fast cap_cmim w=26u l=26u ; 1.0 pF, three times the load on tap_fast
xfeed_fast_bottom tap_fast vss cap_cmim w=12.5u l=12.5u ; 0.24 pF, with the xsense gate a third of xfeed_fast
xfast_dc vref tap_fast vss rppd w=0.5u l=440u b=0 ; about 220 kOhm, 300 ns with the tap capacitors

* REFERENCE FOLLOWER
* A flipped follower holds source one VGS below vref and sinks whatever xsense draws, so the
* detector current is not limited by a tail. The cascode keeps the follower drains still, so the
* swing of follow_gate does not reach vref through the followers' Cgd.
* xfollower_sink is narrow so that follow_gate sits high enough for xcascode. At fast_hot xcascode
* has VDS 0.199 V against VDSAT 0.143 V (0.167 against 0.107 at slow_cold, 0.179 against 0.123 at tt).
xcascode_feed cascode_gate pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 0.5 uA
xcascode_upper cascode_gate cascode_gate cascode_middle vss sg13_hv_nmos w=4u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 0.5 uA
xcascode_lower cascode_middle cascode_middle vss vss sg13_hv_nmos w=4u l=1u ng=1 ; copy of xcascode_upper, two VGS for the cascode gate
xcascode follow_gate cascode_gate follower_drain vss sg13_hv_nmos w=20u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 4 uA
xfollower1 follower_drain vref source vss sg13_hv_nmos w=20u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 2 uA
xfollower2 follower_drain vref source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1
xfollower_load follow_gate pbias vin vin sg13_hv_pmos w=32u l=0.5u ng=8 ; eight units of xbias_upper, 4 uA
xfollower_sink source follow_gate vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; gm/ID 10 at L=0.6u (tt table), 7.5 uA at rest, VGS high enough for xcascode

* DETECTOR
* xsense is one unit against two follower units, so it rests near 3 uA against a 4.5 uA load and
* takes over detect once tap_fast is about 18 mV above vref.
xsense detect tap_fast source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1, 3 uA at rest
xdetect_load detect pbias vin vin sg13_hv_pmos w=36u l=0.5u ng=9 ; nine units of xbias_upper, 4.5 uA

* DETECT LIMIT
* At rest the surplus of about 1.5 uA flows through xlimit, which holds detect one VSG below VIN
* rather than at VIN. detect then falls only a few hundred mV to turn the driver on.
xlimit vss shift detect vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 1.5 uA at rest

* DRIVER
* xdrive_limit caps the driver at 130 uA and the fast shunt near 2.6 mA. Uncapped, the fast path
* took a 5 mA push from the shunt amplifier and held it in a limit cycle near 125 MHz.
xdrive_limit drive_supply pbias vin vin sg13_hv_pmos w=1040u l=0.5u ng=260 ; 260 units of xbias_upper, 130 uA
xdrive drive detect drive_supply vin sg13_hv_pmos w=24u l=0.5u ng=1 ; six units of xbias_upper, under the 5 uA of xdrive_sink at rest
xdrive_sink drive ibias vss vss sg13_hv_nmos w=16u l=4u ng=1 ; copy of the EA bias device, 5 uA holds drive at ground at rest
xdrive_diode drive drive vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; gm/ID 3 at L=0.45u (tt table), half a shunt finger
xfast_shunt shunt drive vss vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 20 times xdrive_diode

* WIRE LOADS
cwire_detect detect vss 5f ; detector to driver gate
cwire_drive drive vss 30f ; gate line along the fast shunt fingers
cwire_gate gate vss 40f ; gate line along the shunt fingers

.ends clamp
