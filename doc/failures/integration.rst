Whole macro and trim: failures met during integration
=====================================================

Operating points
----------------

- The trim bench read VOUT 0.13 V at -20 C after a good trim at 27 C. The operating point had failed, and the transient operating point that ngspice falls back to ended with vref at 0.1 V, because the reference filter's 72 us time constant had not run out. A transient power-up at the same corner reached 1.2 V.
- The failure showed a singular matrix in the mux's isolation resistor chain, and in test mode the operating point failed again once the monitor was in the netlist. Single-device mirrors in place of the monitor's stacks converged, in a scratch copy.
- We set ``rshunt=1e11`` for every bench. 1 TOhm cured the cold case but not test mode, and 10 GOhm loaded R_iso enough to read the feedback node 1.1% low after the R_iso correction. At 100 GOhm every bench converges, and the trim reading is about 0.1% low.
- The reference filter's re-arm window must clear the shunt offset on vref. At rshunt=1e12, a tenth of the shunt current, the psrr and testmode operating points failed at tt, the transient fallback included, so rshunt stays 1e11 and the window is about 3% wide (Reference filter, section Shunt offset against the window).
- The trim back end now treats a transient operating point, a failed source stepping or any ngspice error as a failed reading, so such a die gives no code.

Benches
-------

- The loop bench's sweep began at 1 kHz, where the clamp's low-frequency coupling had already turned the loop gain's phase past -90 degrees, and the phase margin measurement refused it. The sweep now begins at 1 Hz.
- The forced start-ups of the bgr bench stopped with a time step too small, first at fast_hot and then, with a 1 us step limit, at slow_cold. A 0.5 us step limit runs at all three corners.
- A ``.nodeset`` at the bandgap's zero state, with the start-up disabled, did not hold the psrr bench there: its operating point found the running bandgap. The DR-10 case pins the mirror off with a case patch instead.
- With the pass array's bus resistance in the regulator level, easwing read 891 mV of headroom at fast_hot against 350 mV. The bench counted a gate level only while the vout pin stayed within 1 mV of its 20 mA value, and the pin now falls by the source bus resistance, 1 mV at about 350 mA, long before the EA runs out of gain. The bench now watches the Kelvin tap, where the loop senses VOUT, and reads 102 mV at fast_hot.

Schematic run
-------------

- ``make schematic`` on a clean clone of 030a82e lost the operating point of the imon bench's fast_hot sample 3, and ngspice's transient operating point stopped with 'timestep too small'. The same sample after extraction, in the CI run of the same commit, ran. Adding the gate capacitor cell changed the order of the mismatch draws, so this sample is not the one of earlier runs. It stood in ``signoff/pending`` as schematic_monitor_fast_hot_sample. In ``make schematic`` on a clean clone of eddd523 all 36 monitor samples ran. The monitor's new bias switch devices changed the order of the draws again, so that sample is not the one that failed.

Crossings that stopped the simulator
------------------------------------

- At fast_high_cold the imon bench stopped with 'timestep too small' in an array npn the moment test_en rose. Saved at a 2 ns step, the waveforms showed a real nanosecond event: with the monitor off, its bias input ibias_mon rests at VIN, and the bias switch's hard edge pulled it to the bias diode's level, 2.8 V down, in under a nanosecond. The source device's Cgd carried that into the bandgap's mirror gates, which fell 8 mV, and the npn node na fell 10 mV within 0.5 ns. The switch's gate now ramps through 1 MOhm and 1 pF, as the monitor's atest switches already did. The bench then runs at fast_high_cold with a ratio error of -0.35 to 0.61%, and at tt unchanged (imon, ``signoff sim`` of the crossing and of tt).
- At fast_low_hot the bgr and powerup benches stopped with 'timestep too small' in an array npn about 15 us into the run, while the start-up let go. Saved at a 2 ns step the same start-up is smooth: after VIN settles no node moves faster than 2 V/us (the start-up's sense node) and the core nodes 0.5 V/us. A 0.5 us step limit let the solver take a 0.11 us step that Newton could not close, and 0.2 us or 0.1 us runs through with the 2 ns waveform. The cause is numerical, so both benches now limit the step to 0.2 us, with the reason beside it. bgr_forced_startup reads 0.875 V and startup 245 us at fast_low_hot. The bgr bench at tt takes about a minute instead of 10 s.

Datasheet curves
----------------

- The first line step deck stepped VIN between fixed levels, and signoff refused it because the deck never used {vdd}. The deck now steps up 0.6 V from {vdd}, and ``make curves`` runs it at vdd=3.0 at every corner.
- ``wrdata release_$level.txt`` made ngspice read ``$level.txt`` as one variable name, which voided the run. The release bench now writes ``release_1v2.txt`` or ``release_1v0.txt`` by name.
- The monitor sweep used {vsel} inside its control block, where ngspice does not substitute it. It now takes the target from v(sel_drive) against v(vin), as the loop bench does.


Trim waits
----------

- The trim waited a fixed 5 ms a reading, set from R_iso into the tester's 100 pF alone. The 80 Hz reference filter lies in the same path, with a time constant of 3.46 ms at slow_cold (model bench), so 5 ms after a move from 1111 to 1000 atest still read 1.44% high at slow_cold, and a die near mid-range was refused at the verify read (design review X-1). Both tester back ends took waiting as free. The waits now come from both lags at their slowest, the model back end follows both lags, and the trimsettle bench reads atest at the procedure's wait.
- Our first schedule sized a move of n steps as n times 0.8%, and the first test die moved by 0.8% of the target a step. At the low codes of a die 5.5% low that is 0.9% of its own level, beyond the trim_step row, and its readings missed the tolerance by up to 0.009%. The test die now steps by a share of its own level, as the trim_step row reads it, and the schedule takes n steps as 1.008^n - 1, which a move down needs.
- The first trimsettle deck judged VOUT within 6% of 1.2 V at every code. Codes 0000 and 1111 sit 5.4% from 1.2 V before the untrimmed error, so at tt code 0000 read 1.127 V and the 15-step moves printed nothing. The alive check now takes each code's own nominal output.
