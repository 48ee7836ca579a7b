Whole macro and trim: failures met during integration
=====================================================

Operating points
----------------

- The trim bench read VOUT 0.13 V at -20 C after a good trim at 27 C. The operating point had failed, and the transient operating point that ngspice falls back to ended with vref at 0.1 V, because the reference filter's 72 us time constant had not run out. A transient power-up at the same corner reached 1.2 V.
- The failure showed a singular matrix in the mux's isolation resistor chain, and in test mode the operating point failed again once the monitor was in the netlist. Single-device mirrors in place of the monitor's stacks converged, in a scratch copy.
- We set ``rshunt=1e11`` for every bench. 1 TOhm cured the cold case but not test mode, and 10 GOhm loaded R_iso enough to read the feedback node 1.1% low after the R_iso correction. At 100 GOhm every bench converges, and the trim reading is about 0.1% low.
- The trim back end now treats a transient operating point, a failed source stepping or any ngspice error as a failed reading, so such a die gives no code.

Benches
-------

- The loop bench's sweep began at 1 kHz, where the clamp's low-frequency coupling had already turned the loop gain's phase past -90 degrees, and the phase margin measurement refused it. The sweep now begins at 1 Hz.
- The forced start-ups of the bgr bench stopped with a time step too small, first at fast_hot and then, with a 1 us step limit, at slow_cold. A 0.5 us step limit runs at all three corners.
- A ``.nodeset`` at the bandgap's zero state, with the start-up disabled, did not hold the psrr bench there: its operating point found the running bandgap. The DR-10 case pins the mirror off with a case patch instead.
- With the pass array's bus resistance in the regulator level, easwing read 891 mV of headroom at fast_hot against 350 mV. The bench counted a gate level only while the vout pin stayed within 1 mV of its 20 mA value, and the pin now falls by the source bus resistance, 1 mV at about 350 mA, long before the EA runs out of gain. The bench now watches the Kelvin tap, where the loop senses VOUT, and reads 102 mV at fast_hot.

Schematic run
-------------

- ``make schematic`` on a clean clone of 030a82e lost the operating point of the imon bench's fast_hot sample 3, and ngspice's transient operating point stopped with 'timestep too small'. The same sample after extraction, in the CI run of the same commit, ran. Adding the gate capacitor cell changed the order of the mismatch draws, so this sample is not the one of earlier runs. It stands in ``signoff/pending`` as schematic_monitor_fast_hot_sample.

Datasheet curves
----------------

- The first line step deck stepped VIN between fixed levels, and signoff refused it because the deck never used {vdd}. The deck now steps up 0.6 V from {vdd}, and ``make curves`` runs it at vdd=3.0 at every corner.
- ``wrdata release_$level.txt`` made ngspice read ``$level.txt`` as one variable name, which voided the run. The release bench now writes ``release_1v2.txt`` or ``release_1v0.txt`` by name.
- The monitor sweep used {vsel} inside its control block, where ngspice does not substitute it. It now takes the target from v(sel_drive) against v(vin), as the loop bench does.

