Crossings
=========

CI judges every row at tt, slow_cold and fast_hot. The ranges of the specification also allow corners that cross those three, and ``make crossings`` runs the shortest bench of each block and the regulator's psrr, loop, loadstep, release, powerup and imon there, without mismatch, on the extracted ea and pass_sense. The corners are in ``crossings/corners.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VIN
     - Temperature
     - Passives and bipolars
   * - fast_low_hot
     - ff
     - 3.0 V
     - 85 C
     - best case
   * - fast_high_cold
     - ff
     - 3.6 V
     - -20 C
     - best case
   * - slow_low_hot
     - ss
     - 3.0 V
     - 85 C
     - worst case
   * - slow_passives_best
     - ss
     - 3.0 V
     - -20 C
     - best case
   * - fast_passives_worst
     - ff
     - 3.6 V
     - 85 C
     - worst case

Results
-------

The table is written by ``make crossings`` (``python3 -m cruxquiet.results crossings``) from the values of its run, here in the working tree of commit c62267c, with the 80 Hz filter, the monitor's ramped bias switch and the bgr and powerup benches' 0.2 us step limit. Each cell is the range of the row's figures at that corner over its loads, capacitances and selections. Each corner runs on its own, so a run that gives no value leaves its rows at none at that corner alone, and those cases are listed after the table.

The phase margin column of that run reads one turn high (440.9 to 453.4 degrees). The margin measurement then unwrapped the phase of the opened loop, which the filter gives a right-half-plane pole pair, and it now takes such a phase back by whole turns (Reference filter, section After the merge). A rerun of ``make crossings`` on the measurement as it is now was stopped after two corners so that CI could finish; at fast_low_hot and fast_high_cold it read the same figures as the table but for that column, whose margins there read 81.4 to 92.4 and 80.9 to 91.5 degrees. The CI run named in the README reads 80.9 degrees or more at the three corners.

.. include:: crossings_table.rst

What misses
-----------

- **Release peak in the heat.** The peak after a 20 ns release from 20 mA reads up to 1.356 V at slow_low_hot, 1.325 V at fast_passives_worst and 1.324 V at fast_low_hot, against 1.32 V. The clamp's fast path turns its shunt on too late when the transistors are hot.
- **PSRR at 10 MHz at fast_low_hot.** The stretch row reads 19.89 to 19.91 dB against 20 dB there, and 20.00 dB at slow_passives_best.
- **Monitor loop at fast_high_cold gives no value.** The imonloop bench loses its operating point there since the filter's bypass latch went in, and the transient operating point ends before the bandgap has settled.
- **The clamp with its fast path held armed** has no phase margin at any crossing, as at the three corners.

Each stands in ``signoff/pending``. The start-up at fast_low_hot and the monitor at fast_high_cold, which stopped the simulator in the crossings of the first landing, now run and meet their rows (Whole macro and trim, section Crossings that stopped the simulator). Every other row is met at every crossing.
