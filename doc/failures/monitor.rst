Monitor and test mux failures
=============================

- We first planned the OTA with an NMOS pair and a PMOS mirror referred to VOUT, so that its mirror diode would sit at the cascode gate level. Worked by hand from the slow_cold tables at 1.0 V and 20 mA, the cascode gate sits near 0.25 V while the pair's tail sits at VOUT minus the pair's VGS, so the output side of the pair runs in triode. Its mirror also has to run in weak inversion to match the cascode's VSG, which multiplies the mirror's offset by about 2.5 at the pair's input. We moved to a PMOS pair run from VIN with long-channel mirror stacks and took the systematic offset down with gain instead of level.
- The first OTA had a 1024 um2 pair at moderate inversion and a 1008 um2 mirror. Thirty seeds at tt in a scratch deck with ideal regulation gave 0.35 mV of offset sigma. We doubled the pair to 2048 um2 in weak inversion and lowered the mirror's gm/ID with a 24u/48u stack, which gave 0.19 mV.
- With a 4 mm cascode the loop gain at slow_cold, 1.0 V and 20 mA was 37 dB, because the cascode gate fell to 0.23 V and the mirror's output stack left saturation. A 6 mm cascode lifts the gate to 0.26 V and gives 46 dB.
- A voltage injection alone at ota_out and cascode_gate never falls to unity. The OTA output impedance is far above the gate's, so the injection reads their capacitance ratio. The imonloop bench forms the loop gain from a voltage run and a current run at the same break.
- With the monitor off, the sense node first floated. The dc sweep of the imon bench stopped at its test-off point and one tt sample failed its operating point. An NMOS switch from sense to VOUT fixed that but would dump the sense node onto VOUT once a tester has charged it toward VIN in mode 10. We replaced the switch with a 1 MOhm rhigh resistor before simulating that case.
- Stepping the conditions in one dc sweep failed in 2 to 4 of the 12 tt mismatch samples inside the bandgap's npn ('timestep too small'). Separate operating points for each condition lost points in 3 of 12 samples, where ngspice fell back to transient operating points. The imon bench now runs one transient from the test-off operating point and reads each condition in its own window.
- With R_iso of 2 MOhm, a tester left at VIN would move VOUT by (VIN - 0.9 V)·60 kOhm/R_iso, 81 mV at 3.6 V, so we chose 6 MOhm.
- With the fb switch at the fb end of R_iso, the charge on R_iso and its switch node kicked VOUT down by 66 mV at 10 to 01 with the tester at VIN (testmode, tt). The switch now sits at the atest end.
- Before rshunt was set in [spice], the whole macro's operating point at slow_cold ended with VOUT near 0.1 V in test-off mode and did not converge in mode 10, so imon, imonloop and testmode printed nothing there. With rshunt they run at slow_cold. At tt, 2 of 12 mismatch samples of imon still fall back to a transient operating point, and the windows before VOUT settles print nothing.
- Entering mode 10 with the tester holding atest hard at 0 V dipped VOUT by 34 mV at tt and 37 mV at fast_hot (100 uA, 5 pF), with a 5.4 mA spike on atest. We first held the cascode gate at sense for 0.5 us after enable through an RC on its off switch, and the dip did not move. The waveforms showed the cause: the atest switch pulled mon_out from about 1.3 V to 0 V in a nanosecond, and the cascode's drain-to-well junction dragged its well, which is the sense node, down by 0.38 V with it. The sense units' Cgs carried that into the pass gate. The monitor's atest switches now take their gates through 1 MOhm and 1 pF, so mon_out moves over about a microsecond. On the schematic the dip fell to 4.5 mV at tt and 6.3 mV at fast_hot, with 0.05 to 0.07 mA on atest (testmode, monitor entry with atest held at 0 and 0.4 V).
