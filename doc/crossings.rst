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

The table is written by ``python3 -m cruxquiet.results crossings``, the last step of ``make crossings``, from two runs on the filter with its re-arm and the two-shunt clamp. ``make crossings`` in the working tree of commit 220461b gave fast_low_hot, fast_passives_worst and the pass_sense and ea rows. After the imonloop bench took the re-arm's rest state into its operating point hint and the bgr bench a 0.1 us step limit, fast_high_cold, slow_low_hot and slow_passives_best were run again on commit b047f40 (``signoff sim crossings/cruxquiet.toml BENCHES --corner C --samples 0 -j 5``, the benches of ``make crossings``). The cells are the same in both runs. Each cell of the table is the range of the row's figures at that corner over its loads, capacitances and selections. Each corner runs on its own, so a run that gives no value leaves its rows at none at that corner alone, and those cases are listed after the table.

.. include:: crossings_table.rst

What misses
-----------

- **Release peak in the heat.** The peak after a 20 ns release from 20 mA reads up to 1.356 V at slow_low_hot, 1.325 V at fast_passives_worst and 1.323 V at fast_low_hot, against 1.32 V. The clamp's fast path turns its shunt on too late when the transistors are hot.
- **PSRR at 10 MHz at fast_low_hot.** The stretch row reads 19.90 to 19.91 dB against 20 dB there, and 20.01 dB at slow_passives_best.
- **Monitor loop at fast_high_cold, 20 mA, gives no value.** Its operating point fails, transient fallback included, with the re-arm's rest state in the hint. At 1 mA it reads 65.3 degrees. Hints that added vref and vbg, or VOUT, failed there as well in copies of the deck.
- **The clamp with its fast path held armed** has no phase margin at any crossing, as at the three corners.

Each stands in ``signoff/pending``. Every other row is met at every crossing.
