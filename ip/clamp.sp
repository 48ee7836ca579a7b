* clamp
.subckt clamp vin vss vout fb vref ibias

* BIAS
xbias_sink shift ibias vss vss sg13_hv_nmos w=1.6u l=4u ng=1 ; gm/ID 10 at L=4u (tt table), 1/10 of the EA bias device, 0.5 uA
xbias_upper pbias pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; gm/ID 19 at L=0.5u (tt table), 0.5 uA, unit of every PMOS source here
xbias_lower shift shift pbias vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, shifts the gate of xlimit down by one VSG

* REFERENCE FOLLOWER
* A flipped follower holds source one VGS below vref and sinks whatever xsense draws, so the
* detector current is not limited by a tail.
* The cascode keeps the follower drains still. follow_gate swings with fb, and through the
* followers' Cgd it would reach vref, which sits behind 3.6 MOhm, and raise the loop gain near 1 kHz.
xcascode_feed cascode_gate pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 0.5 uA
xcascode_upper cascode_gate cascode_gate cascode_middle vss sg13_hv_nmos w=4u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 0.5 uA
xcascode_lower cascode_middle cascode_middle vss vss sg13_hv_nmos w=4u l=1u ng=1 ; copy of xcascode_upper, two VGS for the cascode gate
xcascode follow_gate cascode_gate follower_drain vss sg13_hv_nmos w=20u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 4 uA
xfollower1 follower_drain vref source vss sg13_hv_nmos w=20u l=1u ng=1 ; gm/ID 22 at L=1u (tt table), 2 uA
xfollower2 follower_drain vref source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1
xfollower_load follow_gate pbias vin vin sg13_hv_pmos w=32u l=0.5u ng=8 ; eight units of xbias_upper, 4 uA
xfollower_sink source follow_gate vss vss sg13_hv_nmos w=10u l=0.6u ng=1 ; gm/ID 16 at L=0.6u (tt table), 7.5 uA at rest, gate reaches VIN before vref is up

* DETECTOR
* xsense is one unit against two follower units, so it rests near 2 uA against a 4.5 uA load and
* takes over detect once fb is about 18 mV above vref (2% of the target). Its drain sits 2 V above
* the followers' drains, which raises its rest current to about 3 uA and sets that margin.
xsense detect fb source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1, 3 uA at rest
xdetect_load detect pbias vin vin sg13_hv_pmos w=36u l=0.5u ng=9 ; nine units of xbias_upper, 4.5 uA

* DETECT LIMIT
* At rest the surplus of about 1.5 uA flows through xlimit, which holds detect one VSG below VIN
* rather than at VIN. detect then falls only a few hundred mV to turn the driver on.
xlimit vss shift detect vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 1.5 uA at rest

* DRIVER
xdrive drive detect vin vin sg13_hv_pmos w=12u l=0.5u ng=1 ; three units of xbias_upper, 0.9 uA at rest and about 600 uA with detect low
xdrive_sink drive ibias vss vss sg13_hv_nmos w=16u l=4u ng=1 ; copy of the EA bias device, 5 uA holds drive at ground at rest
xdrive_diode drive drive vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; gm/ID 3 at L=0.45u (tt table), half a shunt finger, bounds drive below 2 V

* SHUNT
xshunt vout drive vss vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 20 times xdrive_diode, about 12 mA at tt for 600 uA of drive

* WIRE LOADS
cwire_detect detect vss 5f ; detector to driver gate
cwire_drive drive vss 30f ; gate line along the shunt fingers

.ends clamp
