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
* The series resistor keeps the switch's gate edges and the capacitor's first charge off vbg.
* With 10 kOhm or none, ngspice stopped with 'timestep too small' in the core's npn at the start-up
* release at slow_cold.
xrbypass vbg switch vss rppd w=0.5u l=200u b=0 ; about 100 kOhm, 3 us with the capacitor
xmbypass switch bypass vref vss sg13_hv_nmos w=2u l=0.6u ng=1 ; about 5 kOhm on at slow_cold, small beside the resistor

* TIMER
* A copy of the core mirror charges the timer capacitor, so the timer starts only once the bandgap
* runs. The capacitor rests at VIN and the charging device then carries no current. When VIN falls,
* the device's drain junction empties the capacitor into VIN, so the next power-up starts again.
xmcharge timer mirror_gate vin vin sg13_hv_pmos w=0.5u l=60u ng=1 ; about 16 nA, 1/300 of a core branch device
xctimer vss timer vss vss sg13_hv_nmos w=16u l=30u ng=1 ; MOS capacitor, about 1.6 pF in inversion

* SWITCH DRIVE
* The switch gate is pulled up by a 50 nA copy of the core mirror and released by a stack of three
* NMOS thresholds on the timer, about 1.8 V at tt. The level is absolute, so during a slow VIN ramp
* the switch opens only once VIN has passed it, where the bandgap has settled. With a fast ramp the
* timer takes about 220 us at tt. Once the gate falls, the inverter and the latch device hold it at
* vss, and the 50 nA pull-up flows to vss through the latch device, the only current at rest.
xmpull bypass mirror_gate vin vin sg13_hv_pmos w=0.5u l=20u ng=1 ; about 50 nA, 1/120 of a core branch device
xmrelease bypass timer stack1 vss sg13_hv_nmos w=1u l=1u ng=1 ; first threshold, gate sees VIN
xmstack1 stack1 stack1 stack2 vss sg13_hv_nmos w=1u l=4u ng=1 ; second threshold, diode
xmstack2 stack2 stack2 vss vss sg13_hv_nmos w=1u l=4u ng=1 ; third threshold, diode
* The inverter must see the stack's level, 1.2 to 1.6 V, as low. A fast latch edge stopped the tt power-up
* with 'timestep too small' in the core's npn, so the inverter and the latch device are long.
xmheld_p held bypass vin vin sg13_hv_pmos w=1u l=2u ng=1 ; stronger than the NMOS, threshold above the stack level
xmheld_n held bypass vss vss sg13_hv_nmos w=0.5u l=40u ng=1 ; weak, 1/40 of the PMOS in W/L
* The latch path also passes through a device on the timer, so at power-up, with the timer at
* vss, the latch cannot hold the gate low before the pull-up starts.
xmlatch bypass held latch vss sg13_hv_nmos w=0.5u l=20u ng=1 ; weak, so the gate falls slowly, holds it at vss once released
xmlatch_timer latch timer vss vss sg13_hv_nmos w=1u l=1u ng=1 ; breaks the latch path while the timer is low

* RE-ARM
* The reset device empties the timer whenever the node far is high. That opens the latch path and
* lets the pull-up close the switch. Once far falls, the timer runs again from vss, and the switch
* opens as at power-up. far is high while vref is outside a window of about 1% around vbg, and
* while the core mirror carries no current.
xmreset timer far vss vss sg13_hv_nmos w=1u l=1u ng=1 ; empties the 1.6 pF timer within 1 us

* COMPARATOR BIAS
xmbias_copy bias mirror_gate vin vin sg13_hv_pmos w=1u l=10u ng=1 ; 200 nA, 1/30 of a core branch device
xmbias bias bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; 25 nA/um, gm/ID 20 (tt table), saturates under 0.15 V

* UPPER EDGE
* Each pair is unbalanced 8 to 7 in width, so its output falls only once its narrow side leads by
* about 9 mV at tt. The long inputs sit in moderate inversion at gm/ID 15, not the 25 that the L=4u
* table gives at the same inversion level, so the ratio was set from the window bench. NMOS inputs
* keep a VIN well off vref, and long narrow inputs keep their drain overlap on vref near 1 fF.
xmtail_upper tail_upper bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmupper_vref upper vref tail_upper vss sg13_hv_nmos w=3.5u l=14u ng=1 ; 100 nA, gm/ID 15 in the window bench, 49 um2 for matching
xmupper_vbg upper_diode vbg tail_upper vss sg13_hv_nmos w=4u l=14u ng=1 ; 8/7 of the vref side, 56 um2
xmupper_load upper_diode upper_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; 100 nA, gm/ID 8, its mismatch referred to the input shrinks by 8/28
xmupper_copy upper upper_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; copy of the load, upper falls once vref leads

* LOWER EDGE
xmtail_lower tail_lower bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmlower_vbg lower vbg tail_lower vss sg13_hv_nmos w=3.5u l=14u ng=1 ; as xmupper_vref
xmlower_vref lower_diode vref tail_lower vss sg13_hv_nmos w=4u l=14u ng=1 ; 8/7 of the vbg side, 56 um2
xmlower_load lower_diode lower_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; 100 nA, as the upper load
xmlower_copy lower lower_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; copy of the load, lower falls once vbg leads

* FAR
* Either pair's output pulls far up through its PMOS, against a 200 nA sink. Without core current
* the sink stops, and the weak pull-up alone raises far, so a dead bandgap also resets the timer.
xmfar_upper far upper vin vin sg13_hv_pmos w=1u l=1u ng=1 ; off with its gate near VIN, microamps when on
xmfar_lower far lower vin vin sg13_hv_pmos w=1u l=1u ng=1 ; as xmfar_upper
xmfar_sink far bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmfar_weak1 far_weak1 vss vin vin sg13_hv_pmos w=0.5u l=200u ng=1 ; always on, as the core's start-up pull-up
xmfar_weak2 far_weak2 vss far_weak1 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series with xmfar_weak1
xmfar_weak3 far vss far_weak2 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series, about 80 nA at tt, well under the sink

* WIRE LOADS
cwire_timer timer vss 5f ; capacitor to the release device
cwire_bypass bypass vss 5f ; drive to the switch gate
cwire_switch switch vss 5f ; resistor to the switch
cwire_held held vss 5f ; inverter to the latch device
cwire_far far vss 5f ; comparator to the reset device
cwire_upper upper vss 5f ; pair output to its far device
cwire_lower lower vss 5f ; pair output to its far device

* OPERATING POINT HINT
* The re-arm closes a loop through the latch and the switch that has no equilibrium once the leakage
* through the filter resistor exceeds the window, as it does under gmin stepping, and the noise
* deck's operating point then failed at slow_cold. The hint starts Newton in the state at rest.
.nodeset v(timer)=3 v(bypass)=0 v(far)=0

.ends ref_filter
