* clamp
.subckt clamp vin vss vout vref ibias shunt

* One shunt device, whose gate is driven by a one-shot fast path and held by a Miller-compensated
* slow amplifier. shunt carries its drain and the Miller capacitor. The level above ties it to vout,
* and every loop through the clamp passes that pair, which is the clamp loop's break.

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
* xsense rests near 3 uA against a 6 uA load, so the fast path stays off until tap_fast is well above
* vref. The surplus flows through xlimit into the gate pull-down mirror.
xsense detect tap_fast source vss sg13_hv_nmos w=20u l=1u ng=1 ; copy of xfollower1, 3 uA at rest
xdetect_load detect pbias vin vin sg13_hv_pmos w=48u l=0.5u ng=12 ; twelve units of xbias_upper, 6 uA

* GATE PULL-DOWN
* At rest the detector's surplus pulls the shunt gate down, which keeps it off against the
* injector's idle current. A larger mirror ratio made the armed loop unstable.
xlimit pull_mirror shift detect vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 3 uA at rest
xpull_diode pull_mirror pull_mirror vss vss sg13_hv_nmos w=2u l=2u ng=1 ; gm/ID 12 at L=2u (tt table), 3 uA
xpull gate pull_mirror vss vss sg13_hv_nmos w=2u l=2u ng=1 ; copy of xpull_diode

* INJECTOR
* xinject copies xinject_diode, and xinject_resistor adds the detector's excess current times 40 kOhm
* to its gate drive, so the injected current grows faster than exponentially above the trip.
xinject_sink inject_bias ibias vss vss sg13_hv_nmos w=9.6u l=4u ng=1 ; 3/5 of the EA bias device, 3 uA
xinject_diode inject_bias inject_bias vin vin sg13_hv_pmos w=24u l=0.5u ng=6 ; six units of xbias_upper, pre-bias of xinject
xinject_resistor inject_bias detect vss rppd w=0.5u l=40u b=0 ; about 40 kOhm, gain from detector current to injector drive
xenable inject_supply disarm vin vin sg13_hv_pmos w=40u l=0.5u ng=4 ; ten units of xbias_upper, small drop at 1 mA
xinject gate detect inject_supply vin sg13_hv_pmos w=24u l=0.5u ng=6 ; copy of xinject_diode, 2 uA idle into the gate

* DISARM
* A steady shunt current above about 100 uA charges disarm through xdisarm_sense, and xenable then cuts
* the injector. The gate keeps its charge and the slow amplifier takes over at 1.26 V.
xdisarm_sense disarm_mirror gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1/200 of xshunt
xdisarm_mirror disarm_mirror disarm_mirror vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper
xdisarm_limit charge_top pbias vin vin sg13_hv_pmos w=16u l=0.5u ng=4 ; four units of xbias_upper, caps the charge at 2 uA
xdisarm_charge disarm disarm_mirror charge_top vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xdisarm_mirror
xdisarm_leak disarm ibias vss vss sg13_hv_nmos w=1.6u l=4u ng=1 ; copy of xbias_sink, 0.5 uA rearms
xdisarm_cap disarm vss cap_cmim w=26u l=26u ; 1.0 pF, about 1 us of one-shot

* GATE FLOOR
* xfloor holds the shunt gate a little under the replica's level, where the shunt draws 1 to 4 uA.
xreplica_feed floor_bias pbias vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; copy of xbias_upper, 0.5 uA
xfloor_diode floor_bias floor_bias replica vss sg13_hv_nmos w=4u l=1u ng=1 ; copy of xfloor
xreplica replica replica vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ; two fingers of xshunt at 25 nA a micron
xfloor vin floor_bias gate vss sg13_hv_nmos w=4u l=1u ng=1 ; gm/ID 25 at L=1u (tt table), 3 to 6 uA at rest

* SLOW AMPLIFIER
* A two-stage shunt regulator whose second stage is xshunt. It holds tap_slow at vref, which is VOUT at
* 1.26 V, above the fast trip.
xtail_slow common_slow pbias vin vin sg13_hv_pmos w=48u l=0.5u ng=12 ; twelve units of xbias_upper, 6 uA
xinput_sense mirror_slow tap_slow common_slow vin sg13_hv_pmos w=20u l=1u ng=1 ; gm/ID 19 at L=1u (tt table), 3 uA
xinput_ref gate vref common_slow vin sg13_hv_pmos w=20u l=1u ng=1 ; copy of xinput_sense
xmirror_diode mirror_slow mirror_slow vss vss sg13_hv_nmos w=4u l=2u ng=1 ; gm/ID 15 at L=2u (tt table)
xmirror_out gate mirror_slow vss vss sg13_hv_nmos w=4u l=2u ng=1 ; copy of xmirror_diode
xmiller shunt gate cap_cmim w=32u l=32u ; Cm 1.5 pF, sets both loops' unity-gain frequency

* SHUNT
xshunt shunt gate vss vss sg13_hv_nmos w=200u l=0.45u ng=20 ; gm/ID 5 at L=0.45u (tt table) at 5 mA

* WIRE LOADS
cwire_detect detect vss 5f ; detector to injector gate
cwire_gate gate vss 40f ; gate line along the shunt fingers and to both paths

.ends clamp
