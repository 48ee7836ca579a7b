Model and planted faults: failures met while building them
==========================================================

Model
-----

- **Supply rejection at 10 kHz.** The first model read 60.7 dB at 10 kHz against 52.7 dB on the transistors at tt, while 100 kHz and 10 MHz agreed within 0.2 dB. An AC probe of the whole macro showed vref moving at -56 dB from 10 kHz to 1 MHz, 27 dB more than the bandgap and filter give alone. The cause is the clamp's slow amplifier, whose PMOS input on vref sits in a well at VIN and couples about 23 fF into the filter's 20 pF. The model bench now runs the clamp alone with vref held and VIN moving, and the model adds the current out of each input on vref (the clamp's and the EA's) through the filter's output impedance. The gap at 10 kHz fell to 0.15 dB.
- **VREF over temperature.** With ln(n) taken from the PTAT voltage at 27 C alone, the model's VREF was 2.2 mV high at -20 C and 3.8 mV low at 85 C against the bandgap run. The PTAT voltage departs from VT·ln 8 by the drop of the PTAT current in the npn's series resistance, which grows with temperature. The model now takes ln(n) from the PTAT voltage at each temperature of the run, like VBE, and the largest gap over the 16 codes and three temperatures fell to 0.2 mV.
- **Mismatch samples.** Over 30 samples of the model bench at tt (``make model-dies`` on a clean clone of 030a82e) the model's VOUT at code 1000 differed from the transistors' of the same sample by -30.4 to +50.5 mV, against 0.67 mV without mismatch. ngspice draws each instance's mismatch in the order of its deck, so the block decks of a sample draw other values than the whole macro's deck. We keep the block runs, whose spreads are what the model dies need, and the model is compared with the transistors without mismatch alone.
- **Printed values.** ngspice prints several vectors on one print line as a table, and its notes on stderr broke stdout lines in the shared log. The bench prints one vector a line and keeps stderr in a file of its own, which it still searches for errors.
- **Filter capacitance after the re-arm.** The first CI run with the filter's re-arm (commit 4cdaff4) failed model_psrr, 6.49 dB at slow_cold and 4.46 dB at tt against 3 dB, with the transistors' rejection unchanged. The bench had taken filter_c from vref over vbg at 10 kHz with VIN moving, a ratio of two tiny signals, and the re-arm's devices on vref move it a little from VIN directly, so filter_c read 2.7 pF at slow_cold. The bench now drives a current into vref with VIN still and takes filter_c from the impedance there. It reads 35.53 pF at slow_cold and the gap 0.61 dB there (``signoff sim signoff/cruxquiet.toml model --corner slow_cold``). The trim's filter time constant follows, 3.46 ms in place of 3.45 ms, and the longest wait is 18.8 ms.

Second circuit fault
--------------------

- **R1 and R2 swapped.** The bandgap then runs at about five times its current and VREF rises towards VIN, so no block of the model has a sensible operating point: the EA's gm no longer falls within the sweep and the model bench stops. A fault that kills the circuit moves no figure of the model.
- **Eight array npn on na.** The area ratio falls from 8 to 3.5. The model bench runs and reads VOUT 1.062 V against the transistors' 1.061 V, but the power-up bench stops with a time step too small at tt in the start-up's sense npn, which is no catch.
- **Two array npn on na**, the planted fault (``tests/faults/array_units_on_na.patch``). The ratio falls to 6.2. The power-up bench runs at every corner and reads -4.1 to -7.0% at code 1000, which the function_typical row catches. The model bench at tt reads VOUT 1.1357 V against 1.2045 V without the fault (transistors 1.1351 V), the model's pre-trim error -5.36%, and the trim on the model takes code 1111 and leaves -1.91% at -20 C.
