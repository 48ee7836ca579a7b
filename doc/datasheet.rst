CruxQuietLDO datasheet
======================

CruxQuietLDO is a capless linear regulator for an on-chip analog domain on IHP SG13G2. An HV NMOS source follower passes up to 20 mA from the 3.0 to 3.6 V rail to a 1.2 V or 1.0 V output loaded with 5 to 40 pF. The error amplifier is a single-stage folded cascode whose gate capacitor sets a unity-gain frequency near 2 MHz, and the follower's low output resistance keeps the output pole well above it. A current-mode bandgap on npn13G2 makes the 0.9 V reference, trimmed by a 4-bit code in its output resistor and filtered at 2.2 kHz, which also gives the output its soft start. A shunt clamp at VOUT catches fast load releases that the follower cannot sink. A test mux brings the filtered reference, the feedback node or a 1/20 copy of the load current to the atest pin.

Figures are from ngspice, and each names its run. The CI run is ``.ci/run`` on a clean clone of commit 7a69be6, whose ``signoff run signoff/cruxquiet.toml`` simulates the extracted error amplifier and pass and sense array (capacitance from the layout, bus resistance computed from it) with every other block as its schematic. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, worst-case passives and bipolars) and fast_hot (ff, 3.6 V, 85 C, best-case passives and bipolars). Rows with samples ran 12 fixed-seed mismatch samples at each corner. The README's table holds every row, on the schematic and after extraction.

Operation
---------

- **Power-up.** The gate is held low until the bandgap bias flows. VOUT then follows the filtered reference up, so it arrives with little overshoot.
- **Output selection.** sel high gives 1.2 V (β = 0.75), sel low gives 1.0 V (β = 0.9). sel may change at any load from 100 uA to 20 mA. The output then moves to its new level within 1 us, with the dip and the peak bounded by the selchange rows of the results table. The clamp trips on VOUT itself, so a falling sel does not fire it.
- **Trim.** The output rises with the code. Code 1000 is the untrimmed setting, and the nominal output lies halfway between 0111 and 1000.
- **Test mode.** test_en high with test_sel 00 buffers vref onto atest, 01 connects the feedback node through 6 MOhm, 10 enables the monitor, whose current flows out of atest while the tester holds it between 0 and 0.4 V, and 11 leaves atest open. Change test_sel only while test_en is low. In mode 10 the atest switch closes over about 1 us, so the tester may hold atest hard at its level before test_en rises. Read the monitor after 20 us.
- **Load edges.** Load releases from 20 mA to 100 uA as fast as 20 ns are covered by the release row. A shunt clamp at VOUT trips at 1.224 V for such releases, and a slow shunt amplifier holds VOUT at 1.26 V if a current is pushed into VOUT for longer.

Trim procedure
--------------

``cruxquiet/trim.py`` is the production procedure. With test_en low it selects 1.2 V and mode 01, raises test_en, steps through all 16 codes and reads atest after each settles. It corrects each reading for R_iso against the tester's 1 GOhm, refuses a missing, garbled or non-monotonic set of readings, and programs the code whose feedback reading lies nearest 0.900 V. The trim corrects both the bandgap error and the EA offset. Only the divider ratio stays untrimmed.

Results
-------

The output error is given before and after trim, from the CI run.

.. list-table::
   :header-rows: 1

   * - Output error
     - Conditions
     - Range
   * - Before trim, no mismatch
     - code 1000, 1 mA, both selections, three corners (row function)
     - -0.10 to +0.67%
   * - Before trim, with mismatch
     - feedback node at code 1000, 27 C, 3.3 V, 12 samples at each corner (row pretrim_error)
     - -1.61 to +2.37%
   * - After trim at 27 C
     - 1.2 V, 1 mA, -20 to 85 C, 3.0 to 3.6 V, 12 samples at each corner (row output_error)
     - -0.61 to +0.78%

The trim steps lie between 0.68% and 0.77%, and the trim range leaves 2.34% of margin at 3 sigma on the nearer side. The monitor's ratio error lies within ±2.12% over the 36 samples.

Mismatch runs
-------------

Two long sample runs stay outside CI. Both use the schematics, and each names the commit it ran on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Result
     - Run
   * - Feedback node before trim, code 1000, 27 C, 3.3 V, sigma
     - 0.85%
     - 1.09%, missed (range -2.28 to +2.52%)
     - ``make trim-samples``, 100 samples at tt, commit b3b3434
   * - EA offset, sigma
     - 1 mV
     - 1.23 mV, missed (range -3.34 to +2.91 mV)
     - ``make trim-samples``, as above
   * - Output error after trim at 27 C, 1.2 V, 1 mA, -20 to 85 C, 3.0 to 3.6 V
     - within ±2%
     - -0.71 to +0.83%, sigma 0.26%
     - ``make trim-samples``, as above
   * - Monitor ratio error, 3 sigma at 1 mA (the widest load)
     - 3.5%
     - 3.22% at 1.2 V and 3.19% at 1.0 V, worst sample -4.14%
     - ``make imon-samples``, 200 samples at slow_cold, commit 324cc57

The pre-trim spread and the EA offset are wider than the plan's budgets, and the trim range still leaves 2.58% of margin at 3 sigma on the nearer side in the same run. The EA offset is read as fb minus vref at the trim condition, since the loop's 84 dB of gain leaves under 0.1 mV of its own error.

Layout
------

The error amplifier and the pass and sense array are drawn by one short gdstk script each (``layout/ea.py``, ``layout/pass_sense.py``), which place the kit's PCells made one at a time by KLayout (``layout/pcells.py``). ``make layout`` writes the GDS under ``build/``, and ``make layout-plot`` draws the pictures below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Contents
   * - ea
     - 193.6 um × 159.0 um
     - 30,776 um²
     - input pair, folding sinks, cascodes and PMOS loads each in ABBA common centroid with dummies, Cp as four 50 um MIM units beside them
   * - pass_sense
     - 258.5 um × 164.9 um
     - 42,620 um²
     - 80 pass and 4 sense units in 7 rows of 12, the sense units symmetric about the centre, a slotted TopMetal2 source plate and a Kelvin tap from its centre

signoff's DRC runs the kit's full KLayout deck on both cells, latch-up (LU.b) and the wide-line and slot rules included, and finds no error, so the project writes no second checker of those rules. LVS matches both cells to their schematics. Extraction is capacitance only, so ``layout/pass_sense.py`` computes the resistance of the array's buses from their drawn widths and lengths and the kit's sheet resistance, and ``ip/regulator.sp`` carries it: 0.0614 Ohm on the drain bus, 0.0057 Ohm from the units to the Kelvin tap, 0.0029 Ohm from the tap to the vout pin and 0.2164 Ohm on the sense route. The divider and the monitor's OTA sense the pass source at the tap. The regulator benches simulate Magic's extraction of the EA and, for the pass array, a netlist that ``layout/merge_fingers.py`` makes of Magic's 1,008 fingers with one instance a drawn unit, because the fingers alone made every regulator bench 5 to 10 times slower.

.. image:: plots/layout_ea.png

.. image:: plots/layout_pass_sense.png

Curves
------

The plots are drawn by ``python3 -m cruxquiet.plots`` from the run folders of the CI run, and the layout pictures by ``make layout-plot``.

.. image:: plots/powerup.png

Power-up with the 10 us ramp at each corner, 1.2 kOhm load, code 1000, from the CI run. sel falls 600 us after the ramp.

.. image:: plots/loop_gain.png

Regulator loop gain by double injection at tt, 40 pF, 1.2 V, at both load ends, from the CI run.

.. image:: plots/trim_codes.png

Feedback node against trim code for the 12 mismatch samples at tt, from the CI run.

Conditions and limits of use
----------------------------

- VIN 3.0 to 3.6 V, -20 to 85 C, load 100 uA to 20 mA, 5 to 40 pF on chip.
- Every HV device whose gate can see more than 3.3 V has L of at least 0.6 um (NMOS) or 0.5 um (PMOS), because VIN reaches 3.6 V.
- A current pushed into VOUT peaks VOUT well above 1.32 V before the slow shunt takes it, even when it rises over 10 us. Nothing in the macro pushes current into VOUT, and the load domain must not either.
- At the crossings of the ranges, hot with slow transistors or at 3.0 V, a 20 ns release from 20 mA peaks VOUT at up to 1.357 V, above the load's 1.32 V rating (doc/crossings.rst). The clamp's fast path is too slow there, and the case stands in the pending list.
- Supply rejection at 10 MHz and output noise miss their stretch targets, as the results table shows.
