* clamp
.subckt clamp vin vss vout vref ibias shunt

* shunt carries the drains of both shunt devices and the Miller capacitor. The level above ties it to
* vout, and every loop through the clamp passes that pair, which is the clamp loop's break.

* TAP STRING
* Twenty-eight equal units put the fast tap at 21/28 and the slow tap at 20/28 of VOUT whatever
* sel is.
xunit28 vout string27 vss rppd w=0.5u l=24.5u b=1 ; rppd unit of about 25 kOhm, 700 kOhm in all, 1.7 uA at 1.2 V
xunit27 string27 string26 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit26 string26 string25 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit25 string25 string24 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit24 string24 string23 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit23 string23 string22 vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit22 string22 tap_fast vss rppd w=0.5u l=24.5u b=1 ; string unit
xunit21 tap_fast tap_slow vss rppd w=0.5u l=24.5u b=1 ; string unit, 21 of 28 below the fast tap
xunit20 tap_slow string19 vss rppd w=0.5u l=24.5u b=1 ; string unit, 20 of 28 below the slow tap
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
* Each tap gets a capacitive divider of the string's ratio, so it follows a 20 ns release.
xfeed_fast vout tap_fast cap_cmim w=26u l=26u ; 1.0 pF, three times the load on tap_fast
xfeed_fast_bottom tap_fast vss cap_cmim w=12.5u l=12.5u ; 0.24 pF, with the xsense gate a third of xfeed_fast
xfeed_slow vout tap_slow cap_cmim w=26u l=26u ; 1.0 pF, 2.5 times the load on tap_slow
xfeed_slow_bottom tap_slow vss cap_cmim w=15.5u l=15.5u ; 0.36 pF, with the input gate 1/2.5 of xfeed_slow

* BIAS
xbias_sink shift ibias vss vss sg13_hv_nmos w=1.6u l=4u ng=1 ; gm/ID 10 at L=4u (tt table), 1/10 of the EA bias device, 0.5 uA
xbias_upper pbias pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; gm/ID 19 at L=0.5u (tt table), 0.5 uA, unit of every PMOS source here
xbias_lower shift shift pbias vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, shifts the gate of xlimit down by one VSG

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
* takes over detect once tap_fast is about 18 mV above vref, at 1.224 V of VOUT.
xsense detect tap_fast source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1, 3 uA at rest
xdetect_load detect pbias vin vin sg13_hv_pmos w=36u l=0.5u ng=9 ; nine units of xbias_upper, 4.5 uA

* DETECT LIMIT
* At rest the surplus of about 1.5 uA flows through xlimit, which holds detect one VSG below VIN
* rather than at VIN. detect then falls only a few hundred mV to turn the driver on.
xlimit vss shift detect vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 1.5 uA at rest

* DRIVER
xenable drive_supply disarm vin vin sg13_hv_pmos w=40u l=0.5u ng=1 ; ten units of xbias_upper, wider than xdrive so it adds little drop
xdrive drive detect drive_supply vin sg13_hv_pmos w=24u l=0.5u ng=1 ; six units of xbias_upper, under the 5 uA of xdrive_sink at rest
xdrive_sink drive ibias vss vss sg13_hv_nmos w=16u l=4u ng=1 ; copy of the EA bias device, 5 uA holds drive at ground at rest
xdrive_diode drive drive vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ; gm/ID 3 at L=0.45u (tt table), half a shunt finger, bounds drive below 2 V
xshunt shunt drive vss vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 20 times xdrive_diode

* DISARM
* The fast path is a one-shot. While detect is low, xdisarm_source charges disarm until xenable
* cuts the driver's supply, so a steady overload is left to the slow amplifier. xdisarm_leak rearms
* the path once VOUT is back under the fast trip.
* A small steady push holds detect only part way down, where xdisarm_source gives less than the leak
* and the fast path would regulate VOUT on its own, a loop with no phase margin. xdisarm_sense copies
* the shunt current, so any shunt current above about 50 uA disarms the path within a few us.
* xdisarm_limit caps that charge at 2 uA, so a release still gets the whole one-shot.
xdisarm_source disarm detect vin vin sg13_hv_pmos w=1u l=4u ng=1 ; long and narrow, so a 20 ns release leaves the driver on
xdisarm_leak disarm ibias vss vss sg13_hv_nmos w=1.6u l=4u ng=1 ; copy of xbias_sink, 0.5 uA
xdisarm_cap disarm vss cap_cmim w=26u l=26u ; 1.0 pF, sets the one-shot time with xdisarm_source
xdisarm_sense disarm_mirror drive vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; a fifth of xdrive_diode, 1/100 of the shunt current
xdisarm_mirror disarm_mirror disarm_mirror vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, off at rest with drive at ground
xdisarm_limit charge_top pbias vin vin sg13_hv_pmos w=16u l=0.5u ng=4 ; four units of xbias_upper, caps the charge at 2 uA
xdisarm_charge disarm disarm_mirror charge_top vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xdisarm_mirror

* SLOW AMPLIFIER
* A two-stage shunt regulator with Miller compensation. It holds tap_slow at vref, which is VOUT at
* 1.26 V, above the fast trip, so the fast path stays disarmed while it sinks. The Miller capacitor
* places the unity-gain frequency at gm of the input pair over 2 pi Cm, whatever the load capacitance.
xtail_slow common_slow pbias vin vin sg13_hv_pmos w=32u l=0.5u ng=8 ; eight units of xbias_upper, 4 uA
xinput_sense mirror_slow tap_slow common_slow vin sg13_hv_pmos w=20u l=1u ng=1 ; gm/ID 19 at L=1u (tt table), 2 uA
xinput_ref slow_gate vref common_slow vin sg13_hv_pmos w=20u l=1u ng=1 ; copy of xinput_sense
xmirror_diode mirror_slow mirror_slow vss vss sg13_hv_nmos w=4u l=2u ng=1 ; gm/ID 15 at L=2u (tt table), 2 uA
xmirror_out slow_gate mirror_slow vss vss sg13_hv_nmos w=4u l=2u ng=1 ; copy of xmirror_diode
xmiller shunt slow_gate cap_cmim w=26u l=26u ; Cm 1.0 pF, four times the gate load of xslow_shunt
xslow_shunt shunt slow_gate vss vss sg13_hv_nmos w=200u l=0.45u ng=20 ; gm/ID 5 at L=0.45u (tt table) at 5 mA, gate under 1.3 V at slow_cold

* WIRE LOADS
cwire_detect detect vss 5f ; detector to driver gate
cwire_drive drive vss 30f ; gate line along the shunt fingers
cwire_slow_gate slow_gate vss 10f ; amplifier to shunt gate

.ends clamp
