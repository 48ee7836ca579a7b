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

The table is written by ``make crossings`` (``python3 -m cruxquiet.results crossings``) from the values of its run, here on a clean clone of commit cbf71e7. Each cell is the range of the row's figures at that corner over its loads, capacitances and selections. Each corner runs on its own, so a run that gives no value leaves its rows at none at that corner alone, and those cases are listed after the table.

.. include:: crossings_table.rst

What misses
-----------

- **Release peak in the heat.** The peak after a 20 ns release from 20 mA reads up to 1.357 V at slow_low_hot, 1.328 V at fast_low_hot and 1.327 V at fast_passives_worst, against 1.32 V. The clamp's fast path turns its shunt on too late when the transistors are hot. It stands in ``signoff/pending``.
- **Start-up at fast_low_hot gives no value.** The bgr and powerup benches stop with 'timestep too small' in an npn at the start-up release, 15 us into the run, so function, startup, startup_overshoot, npn_vce and bgr_forced_startup are not measured there. By hand the bgr deck passes that point with a step limit of 0.1 us and fails with 0.25 and 0.4 us, so we read it as the solver's trouble and not a dead bandgap, but no bench shows the start-up at that corner.
- **Monitor at fast_high_cold gives no value.** The imon bench stops with 'timestep too small' at VIN when test_en rises. By hand the deck passes the edge with a 0.02 us step limit and reads 0.60% in its first window.
- PSRR at 10 MHz misses its stretch target at every crossing, as at the three corners.

Every other row is met at every crossing.
