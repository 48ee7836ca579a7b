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
* The reset device empties the timer while its gate is high. That opens the latch path and lets the
* pull-up close the switch, and once the gate falls the timer runs again from vss, so the switch
* opens as at power-up. The gate is high while VIN is under about 2 V or the core mirror carries no
* current, and it is kicked high for about 1 us whenever vref leaves a window of about 3% around vbg.
xmreset timer reset vss vss sg13_hv_nmos w=1u l=1u ng=1 ; empties the 1.6 pF timer within 0.5 us

* COMPARATOR BIAS
xmbias_copy bias mirror_gate vin vin sg13_hv_pmos w=1u l=10u ng=1 ; 200 nA, 1/30 of a core branch device
xmbias bias bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; 25 nA/um, gm/ID 20 (tt table), saturates under 0.15 V

* UPPER EDGE
* Each pair is unbalanced 3 to 2 in width, so its output falls only once its narrow side leads by
* about 27 mV at tt. The window is wide because rshunt pulls vref up to about 1.3% under vbg in
* simulation (Reference filter notes, section Shunt offset against the window). The long inputs
* sit in moderate inversion at gm/ID 15, not the 25 that the L=4u table gives at the same inversion
* level, so the ratio was set from the window bench. NMOS inputs keep a VIN well off vref, and long
* narrow inputs keep their drain overlap on vref near 1 fF.
xmtail_upper tail_upper bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmupper_vref upper vref tail_upper vss sg13_hv_nmos w=4u l=14u ng=1 ; 100 nA, gm/ID 15 in the window bench, 56 um2 for matching
xmupper_vbg upper_diode vbg tail_upper vss sg13_hv_nmos w=6u l=14u ng=1 ; 3/2 of the vref side, 84 um2
xmupper_load upper_diode upper_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; 100 nA, gm/ID 8, its mismatch referred to the input shrinks by 8/15
xmupper_copy upper upper_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; copy of the load, upper falls once vref leads

* LOWER EDGE
xmtail_lower tail_lower bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmlower_vbg lower vbg tail_lower vss sg13_hv_nmos w=4u l=14u ng=1 ; as xmupper_vref
xmlower_vref lower_diode vref tail_lower vss sg13_hv_nmos w=6u l=14u ng=1 ; 3/2 of the vbg side, 84 um2
xmlower_load lower_diode lower_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; 100 nA, as the upper load
xmlower_copy lower lower_diode vin vin sg13_hv_pmos w=1u l=20u ng=1 ; copy of the load, lower falls once vbg leads

* OUTSIDE FLAG
* Either pair's output pulls the flag up through its PMOS, against a 200 nA sink.
xmoutside_upper outside upper vin vin sg13_hv_pmos w=1u l=1u ng=1 ; off with its gate near VIN, microamps when on
xmoutside_lower outside lower vin vin sg13_hv_pmos w=1u l=1u ng=1 ; as xmoutside_upper
xmoutside_sink outside bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA

* RESET GATE
* The flag reaches the reset gate through a capacitor, so its rising edge restarts the timer and a
* held flag does not. With the flag wired to the gate, the window closed a loop through the latch and
* the switch that has no equilibrium once the leakage through the filter resistor exceeds the
* window, as it does under gmin stepping, and the noise deck lost its operating point at slow_cold.
xckick outside reset cap_cmim w=8u l=8u ; about 100 fF, lifts the gate by about 2.5 V against its 15 fF
* Without core current the sink stops, and without VIN its enable device opens. The weak pull-up
* then raises the gate alone.
xmreset_weak1 reset_weak1 vss vin vin sg13_hv_pmos w=0.5u l=200u ng=1 ; always on, as the core's start-up pull-up
xmreset_weak2 reset_weak2 vss reset_weak1 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series with xmreset_weak1
xmreset_weak3 reset vss reset_weak2 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series, about 80 nA at tt, well under the sink
xmreset_enable reset vin_ok reset_sink vss sg13_hv_nmos w=2u l=1u ng=1 ; conducts once VIN passes about 2 V
xmreset_sink reset_sink bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA, ends a kick in about 1 us

* VIN LEVEL
* vin_ok sits two PMOS thresholds under VIN, so the enable device needs VIN above two PMOS and one
* NMOS threshold, 1.6 V at fast_hot to 2.2 V at slow_cold from the gm/ID tables.
xmlevel1 level level vin vin sg13_hv_pmos w=1u l=8u ng=1 ; diode, 50 nA, gm/ID 10 at L=4u (tt table) at equal density
xmlevel2 vin_ok vin_ok level level sg13_hv_pmos w=1u l=8u ng=1 ; diode, well at its source so that it adds no body effect
xmlevel_sink vin_ok bias vss vss sg13_hv_nmos w=2u l=8u ng=1 ; 1/4 of the bias diode, 50 nA

* VIN LOW
* low is high under the same holds as the reset gate, VIN under the enable level or no core current,
* but the window's kick does not reach it. xmempty then empties vref, so VOUT starts again from zero
* as at power-up. At VIN 1.4 V the bandgap read 1.07 V for want of headroom, vref followed it through
* the bypass, and on VIN's return VOUT peaked at 1.368 V at slow_cold.
xmlow_weak1 low_weak1 vss vin vin sg13_hv_pmos w=0.5u l=200u ng=1 ; as xmreset_weak1
xmlow_weak2 low_weak2 vss low_weak1 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series
xmlow_weak3 low vss low_weak2 vin sg13_hv_pmos w=0.5u l=200u ng=1 ; in series, about 80 nA at tt
xmlow_enable low vin_ok low_sink vss sg13_hv_nmos w=2u l=1u ng=1 ; as xmreset_enable
xmlow_sink low_sink bias vss vss sg13_hv_nmos w=8u l=8u ng=1 ; copy of the bias diode, 200 nA
xmempty vref low vss vss sg13_hv_nmos w=1u l=2u ng=1 ; microamps at VIN 1.4 V, empties the 31 pF in a few us

* WIRE LOADS
cwire_timer timer vss 5f ; capacitor to the release device
cwire_bypass bypass vss 5f ; drive to the switch gate
cwire_switch switch vss 5f ; resistor to the switch
cwire_held held vss 5f ; inverter to the latch device
cwire_outside outside vss 5f ; flag to the kick capacitor
cwire_reset reset vss 5f ; kick capacitor to the reset device
cwire_upper upper vss 5f ; pair output to its flag device
cwire_lower lower vss 5f ; pair output to its flag device
cwire_low low vss 5f ; hold to the emptying device

.ends ref_filter
