* imon
.subckt imon vin vss vout sense mon_out enable enable_b ibias ota_out cascode_gate

* BIAS
* The series switch opens the 5 uA branch, so the monitor draws nothing from ibias while it is off.
* ibias then rests at VIN, and a hard edge on the switch pulled it down to the diode's level in under
* a nanosecond, which kicked the bandgap's mirror gates through the source device's Cgd. The switch's
* gate therefore ramps over about a microsecond.
xbias_gate_r enable bias_gate vss rhigh w=0.5u l=340u b=0 ; about 1 MOhm, with the 1 pF a 1.2 us ramp
xbias_gate_c bias_gate vss cap_cmim w=26u l=26u ; 1 pF
xbias_switch ibias bias_gate bias_n vss sg13_hv_nmos w=4u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), 5 uA at a few mV, gate at VIN
xbias_diode bias_n bias_n vss vss sg13_hv_nmos w=10u l=4u ng=1 ; gm/ID 8.5 at L=4u (tt table), 5 uA
xbias_feed bias_p bias_n vss vss sg13_hv_nmos w=10u l=4u ng=1 ; copy of xbias_diode, 5 uA into the PMOS diode
xbias_pdiode bias_p bias_p vin vin sg13_hv_pmos w=10u l=4u ng=1 ; gm/ID 5 at L=4u (tt table), 5 uA
xbias_off_n bias_n enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), holds the sinks off, gate at VIN
xbias_off_p bias_p enable vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ; switch, gm/ID under 2 at L=0.5u (tt table), holds the tail off, gate at VIN

* OTA
* The OTA runs from VIN with a PMOS pair, so none of its current passes through VOUT or sense.
* Its mirror diode sits above the output level, so the systematic offset is kept small by the gain of the long devices.
xtail tail bias_p vin vin sg13_hv_pmos w=5u l=4u ng=1 ; half of xbias_pdiode, 2.5 uA
xinput_plus mirror vout tail tail sg13_hv_pmos w=512u l=4u ng=16 ; gm/ID 27.5 at L=4u (slow_cold table), 1.25 uA, 2048 um2 for offset
xinput_minus ota_out sense tail tail sg13_hv_pmos w=512u l=4u ng=16 ; gm/ID 27.5 at L=4u (slow_cold table), 1.25 uA, 2048 um2 for offset
* MIRROR STACKS
* Each side is twelve 24u/4u devices in series, one 24u/48u device of 1152 um2 at gm/ID 8 (tt table,
* L=4u, for the stack taken as one 2u/4u device), so the mirror adds little offset.
xmirror_diode1 mirror mirror mirror_diode_stack1 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode2 mirror_diode_stack1 mirror mirror_diode_stack2 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode3 mirror_diode_stack2 mirror mirror_diode_stack3 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode4 mirror_diode_stack3 mirror mirror_diode_stack4 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode5 mirror_diode_stack4 mirror mirror_diode_stack5 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode6 mirror_diode_stack5 mirror mirror_diode_stack6 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode7 mirror_diode_stack6 mirror mirror_diode_stack7 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode8 mirror_diode_stack7 mirror mirror_diode_stack8 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode9 mirror_diode_stack8 mirror mirror_diode_stack9 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode10 mirror_diode_stack9 mirror mirror_diode_stack10 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode11 mirror_diode_stack10 mirror mirror_diode_stack11 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_diode12 mirror_diode_stack11 mirror vss vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out1 ota_out mirror mirror_out_stack1 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out2 mirror_out_stack1 mirror mirror_out_stack2 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out3 mirror_out_stack2 mirror mirror_out_stack3 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out4 mirror_out_stack3 mirror mirror_out_stack4 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out5 mirror_out_stack4 mirror mirror_out_stack5 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out6 mirror_out_stack5 mirror mirror_out_stack6 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out7 mirror_out_stack6 mirror mirror_out_stack7 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out8 mirror_out_stack7 mirror mirror_out_stack8 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out9 mirror_out_stack8 mirror mirror_out_stack9 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out10 mirror_out_stack9 mirror mirror_out_stack10 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out11 mirror_out_stack10 mirror mirror_out_stack11 vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_out12 mirror_out_stack11 mirror vss vss sg13_hv_nmos w=24u l=4u ng=1
xmirror_off mirror enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; switch, gm/ID under 2 at L=0.6u (tt table), holds the mirror off, gate at VIN

* CASCODE
* The cascode and its off switch share one n-well tied to sense.
* The width sets the gate 0.26 V above ground at 1.0 V out, 20 mA and slow_cold, where the mirror stack still has gain.
xcascode mon_out cascode_gate sense sense sg13_hv_pmos w=6000u l=0.5u ng=60 ; gm/ID 19 at L=0.5u (slow_cold table), 1 mA, gate can see 3.6 V
xcascode_off cascode_gate enable sense sense sg13_hv_pmos w=2u l=0.5u ng=1 ; switch, gm/ID under 2 at L=0.5u (tt table), ties the cascode gate to its source, gate at VIN

* SENSE PARK
* While the monitor is off, the sense units settle 0.15 to 0.3 V above VOUT with a fraction of a uA through this resistor.
* A switch to VOUT would instead dump the sense node onto VOUT when the tester has charged it to VIN through mode 10.
xsense_park sense vout vss rhigh w=0.5u l=340u b=0 ; about 1 MOhm, precision does not matter, 0.1 nA while the monitor runs

* WIRE LOADS
cwire_sense sense vss 100f ; sense route from the pass array
cwire_mon_out mon_out vss 50f ; route to the test mux

.ends imon
