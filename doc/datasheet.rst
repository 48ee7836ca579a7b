CruxQuietLDO datasheet
======================

CruxQuietLDO is a capless linear regulator hard macro for an on-chip analog domain on IHP SG13G2. An HV NMOS source follower passes up to 20 mA from the 3.0 to 3.6 V rail that the chip's logic shares to a 1.2 V or 1.0 V output loaded with 5 to 40 pF on chip. The loop needs no external capacitor. The error amplifier is a single-stage folded cascode whose gate capacitance (Cp of 15 pF in the amplifier and 11.25 pF in the gate_cap cell) sets a unity-gain frequency near 1.4 MHz, and the follower's low output resistance keeps the output pole well above it. A current-mode bandgap on npn13G2 makes the 0.9 V reference, trimmed by a 4-bit code in its output resistor and filtered by a 64 MOhm and 31 pF low-pass near 80 Hz, below most of the bandgap's flicker noise. A timer shorts the filter resistor for about 180 to 250 us after the bandgap starts, and again whenever VIN falls under about 2 V, the bandgap's mirror stops or vref leaves a window of about 3% around the bandgap's output, so the filter recovers from a VIN dip as from a power-up. A shunt clamp at VOUT catches fast load releases that the follower cannot sink. A test mux brings the filtered reference, the feedback node or a 1/20 copy of the load current to the atest pin. The macro has no logic, and select, trim and test inputs are pins at VIN levels.

.. image:: plots/block_diagram.png

The blocks of ``ip/cruxquiet_ldo.sp`` and its levels, drawn by ``make block-diagram``. vin and vss reach every block. The bandgap sends 5 uA of bias each to the error amplifier, the monitor and the mux, and the clamp takes vref and the error amplifier's bias.

Pins
----

The top subcircuit is ``cruxquiet_ldo vin vss vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 3.0 to 3.6 V
     - input rail, shared with the 3.3 V logic, feeds the pass array's drains
   * - vss
     - ground
     - 0 V
     - substrate and return
   * - vout
     - output
     - 1.2 or 1.0 V
     - regulated output for the on-chip load
   * - sel
     - input
     - 0 or VIN
     - high selects 1.2 V, low selects 1.0 V, CMOS gate with no pull
   * - trim3..trim0
     - input
     - 0 or VIN
     - binary trim code, the output rises with the code, CMOS gates with no pull
   * - test_en
     - input
     - 0 or VIN
     - high enables test mode, 1 MOhm pull-down inside
   * - test_sel1, test_sel0
     - input
     - 0 or VIN
     - test mode select, CMOS gates with no pull
   * - atest
     - inout
     - 0 to VIN
     - analog test pin, high impedance while test_en is low

sel, trim3..trim0 and the test selects must be driven or tied, because nothing inside holds them.

Operating conditions
--------------------

The ranges are the specification's.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VIN
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - Load current
     - 100 uA to 20 mA
   * - Load capacitance
     - 5 to 40 pF, on chip
   * - Output selection
     - 1.2 V (sel high) or 1.0 V (sel low)

Every row is judged at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VIN
     - Temperature
     - Passives and bipolars
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -20 C
     - worst case
   * - fast_hot
     - ff
     - 3.6 V
     - 85 C
     - best case

Operation
---------

- **Power-up.** The gate is held low until the bandgap bias flows. While the filter's bypass is closed, vref follows the bandgap and VOUT follows vref up, so it arrives with little overshoot. The bypass opens once the timer node has passed about 1.8 V, so during a slow VIN ramp it stays closed until VIN is past that level.
- **VIN dips.** VIN is the logic rail, so it may dip. A dip under about 2 V, a stop of the bandgap's mirror, or a move of vref out of its window closes the bypass again, and the timer then runs as at power-up. Under the first two, vref is also emptied, so VOUT falls and starts again from zero as at power-up. A dip too shallow and short to do any of these leaves the bypass open, and vref, then less than the window from the bandgap's output, returns within the filter's time constant. The brown-out rows of the table below bound the recovery and the peak.
- **Output selection.** sel high gives 1.2 V (β = 0.75), sel low gives 1.0 V (β = 0.9). sel may change at any load from 100 uA to 20 mA, and the dip, the peak and the settling are bounded by the selection rows of the table below. The clamp trips on VOUT itself, so a falling sel does not fire it.
- **Trim.** The output rises with the code. Code 1000 is the untrimmed setting, and the nominal output lies halfway between 0111 and 1000.
- **Load edges.** Releases from 20 mA to 100 uA as fast as 20 ns are covered by the release rows. The clamp's fast path trips at 1.224 V for such releases, and a slow shunt amplifier holds VOUT at 1.26 V if a current is pushed into VOUT for longer.
- **Test mode.** See the trim procedure and test modes below.

Electrical characteristics
--------------------------

Each row of ``signoff/cruxquiet.toml`` is given as its minimum, typical and maximum over the three corners, on the schematic and after extraction.

- **After extraction.** The ``signoff run signoff/cruxquiet.toml`` that ``.ci/run`` made on a clean clone of commit 030a82e, whose verdict was SIGNOFF OPEN. The error amplifier and the pass and sense array are extracted (capacitance from the layout, the pass array's bus resistance computed from it), and the other nine cells are schematics.
- **Schematic.** ``make schematic`` on a second clean clone of 030a82e, run beside CI. One monitor sample at fast_hot (sample 3) lost its operating point there, so the monitor ratio has no schematic figure. The same sample passed after extraction.

``make datasheet-table``, given both runs' names, writes the table from their ``spec/values.csv``.

Minimum and maximum take every value of a row, all its conditions and mismatch samples included. Typical is the tt value without mismatch, a range where the row has several conditions. The sampled rows (output error, monitor ratio, trim step, pre-trim error) draw mismatch in every run, so these runs give them no typical value. The trim range row gives the mean less and plus 3 sigma of its 12 samples at each corner. A settling time of 0 means that VOUT is already inside its band when the edge or the VIN ramp ends. The rows up to output noise carry the specification's limits, and the rows from the load release on are the project's own. Stretch rows (PSRR at 10 MHz, noise, pre-trim error) gate nothing.

.. include:: datasheet_table.rst

In these runs two rows miss. A current pushed into VOUT in 100 ns peaks VOUT above the load's 1.32 V rating, and output noise misses its stretch target. On the schematic alone, the vref move after a load release exceeds its 9 mV, a row judged after extraction. ``signoff/pending`` lists every open row with its reason.

Output error before and after trim
----------------------------------

Before trim, the output error without mismatch is the function row, and with mismatch it is the pre-trim error row, both at code 1000. After trim at 27 C it is the output error row.

Model dies
^^^^^^^^^^

``make model-dies`` runs the model bench over 30 mismatch samples at tt, takes each parameter's mean and sigma over them, and draws 10,000 model dies with one normal number a parameter, shared by its three temperatures and drawn independently of the other parameters. The production procedure trims each die at 27 C and 3.3 V, and the error after trim is the worst of -20 and 85 C at 3.0 and 3.6 V. The run was on a clean clone of 030a82e.

.. list-table::
   :header-rows: 1

   * - Output error at 1.2 V
     - Mean
     - Sigma
     - Range
   * - Before trim, code 1000, 27 C, 3.3 V
     - +0.28%
     - 0.99%
     - -3.20 to +4.06%
   * - After trim, worst of the four ends
     - not computed
     - 0.35%
     - -1.05 to +0.91%

Every one of the 10,000 dies lies within ±2% after trim, none takes code 0000 or 1111, and the yield against the specification's ±2% is 100%. The model's spread before trim is narrower than the transistors' 1.09% of ``make trim-samples``. The draws leave out the correlations between parameters, and we have not run the case that would tell whether that is the cause.

.. image:: plots/model_dies.png

Mismatch runs
^^^^^^^^^^^^^

Two long sample runs stay outside CI, and each names the commit it ran on. The trim run simulates the extracted EA and pass array, whose merged netlists draw mismatch once for each schematic device, and the monitor run uses the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Result
     - Run
   * - Feedback node before trim, code 1000, 27 C, 3.3 V, sigma
     - 0.85%
     - 1.09%, missed (range -2.59 to +2.29%)
     - ``make trim-samples JOBS=2``, 100 samples at tt, extracted, commit c9f944d
   * - EA offset, sigma
     - 1 mV
     - 1.29 mV, missed (range -2.97 to +3.51 mV)
     - ``make trim-samples``, as above
   * - Output error after trim at 27 C, 1.2 V, 1 mA, -20 to 85 C, 3.0 to 3.6 V
     - within ±2%
     - -0.71 to +0.92%, sigma 0.28%
     - ``make trim-samples``, as above
   * - Monitor ratio error, 3 sigma at 1 mA (the widest load)
     - 3.5%
     - 3.22% at 1.2 V and 3.19% at 1.0 V, worst sample -4.14%
     - ``make imon-samples``, 200 samples at slow_cold, commit 324cc57

The pre-trim spread and the EA offset are wider than the plan's budgets, and the trim range row of the table still leaves margin at 3 sigma on the nearer side at every corner. The EA offset is read as fb minus vref at the trim condition, since the loop's gain leaves under 0.1 mV of its own error there. The schematic run of b3b3434 read 1.23 mV for the EA offset and the same 1.09% before trim, so the merged EA keeps the schematic's spread, where Magic's netlist of a draw for each finger had cut the input pair's length-mismatch offset from about 0.45 to 0.16 mV.

Trim procedure and test modes
-----------------------------

The tester reads atest through 1 GOhm in parallel with 100 pF. Test mode is entered and left only through test_en, and test_sel changes only while test_en is low, so the mux never passes through another mode.

.. list-table::
   :header-rows: 1

   * - test_sel1, test_sel0
     - atest carries
     - The tester
   * - 00
     - vref through a unity-gain follower, which runs in this mode alone
     - reads a voltage, with up to 100 pF on the pin or none
   * - 01
     - the feedback node through R_iso (6 MOhm)
     - reads a voltage through its input resistance (1 GOhm, 0.6% low), which the trim corrects
   * - 10
     - the monitor current, 1/20 of the load current, out of the pin
     - holds atest between 0 and 0.4 V and reads the current
   * - 11
     - nothing, atest stays open
     - needs nothing

With test_en low, atest may sit anywhere from 0 V to VIN, and its leakage and the monitor's current are bounded by their rows in the table. The 1 MOhm pull-down keeps test_en low when the pin is left open.

``cruxquiet/trim.py`` is the production trim. It runs as follows.

#. With test_en low, set sel high (1.2 V), test_sel 01 and code 0000, then raise test_en.
#. For each code from 0000 to 1111, set the code, wait as below and read atest. Each reading is corrected for R_iso against the tester's input resistance, which the procedure takes as a calibrated value of the tester and not as a constant. A 100 MOhm tester taken for 1 GOhm would read the feedback node 5.4% low.
#. Pick the code whose reading lies nearest 0.900 V. If that is 0000 or 1111 and the target lies more than half a step beyond it, the die is out of the trim range and is refused.
#. Set the chosen code, wait as below and read it once more. A reading that moved by half a step or more since the sweep refuses the die.
#. Lower test_en and program the code.

A missing or garbled reading, one outside 0 to 2 V, or a set that does not rise with the code also refuses the die with an error.

Waits
~~~~~

A code change moves vbg at once. vref follows it through the reference filter, the loop holds the feedback node on vref, and atest follows the feedback node through R_iso into the tester's 100 pF. These are two first-order lags in cascade. After each code change the procedure (``Schedule`` in ``cruxquiet/trim.py``) waits until what is left of every earlier move, summed as magnitudes through both lags, is at most 0.07% of the reading, a tenth of a 0.72% step. Both lags take their slowest constants.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Filter time constant
     - 3.46 ms
     - filter_r and filter_c (97.49 MOhm, 35.53 pF) of ``signoff sim signoff/cruxquiet.toml model --corner slow_cold``, beside the trimsettle bench's fit to vref below
   * - Tester time constant
     - 0.66 ms
     - R_iso of 6.6 MOhm into 100 pF. The kit's wcs rppd gives 6.48 MOhm at -20 C in the trimsettle bench at slow_cold, and rppd's +170 ppm/K adds about 2% at 85 C
   * - Step
     - 0.8%
     - the largest that the trim_step row allows. Steps compound, so 15 steps are a 12.7% move
   * - First move
     - 15 steps, with atest anywhere from 0 V to 3.6 V
     - the code before test entry is unknown, and so is the tester's level on atest

The waits are whole tenths of a millisecond. A move up and a move down of the same size wait alike.

.. list-table::
   :header-rows: 1

   * - Reading
     - Wait
   * - code 0000, after test entry
     - 18.8 ms
   * - each further code of the sweep
     - 9.5 ms
   * - the chosen code again, from 1111
     - 0 ms (code 1111) to 18.8 ms (code 0000)
   * - a lone move of one step, or of 15, from a settled code
     - 9.2 ms, 18.8 ms

The test time per die is the sum of its waits (``trim_time_s`` in ``cruxquiet/trim.py``), 161.3 ms for a die that takes code 1111 and 180.1 ms for one that takes 0000. The reading itself and the tester's own overhead come on top.

- The waits rely on no bypass of the filter. A move of more than about four steps takes vref out of the re-arm window, closes the bypass and settles sooner, and then waits longer than it needs.
- On the model back end, whose atest follows both lags exactly, every reading of a trim with these constants lies within the tolerance of its settled value, and the chosen code is that of a settled tester. With the earlier fixed 5 ms wait the same dies near mid-range are refused or take another code (``tests/test_trim.py``).
- The trim bench reads operating points, which are settled, so it does not check the waits. The trimsettle bench does, below.

The trimsettle bench (``benches/trimsettle.sp``) runs the whole macro in mode 01 at 1.2 V, 1 mA and 40 pF, with the tester's 1 GOhm and 100 pF on atest and 1 kOhm behind every pin.

- It starts from the operating point at the initial code, changes the code 10 us later with 5 ns edges, and reads atest at the wait of a lone move, which no wait of the procedure undercuts.
- The settled value is an operating point at the final code in the same deck. Each trim source has the final code as its DC value and a waveform that starts at the initial code, and ngspice 45 takes the DC value in op and the waveform's value at t = 0 in the transient's operating point. This costs one operating point instead of a run several times longer.
- It prints only when both operating points regulate within 6% of their code's nominal output, the bandgap's PTAT voltage lies between 0.03 and 0.08 V, and the filter's bypass switch is open.
- The row trim_settle holds each reading to the procedure's tolerance.

Figures from the clean-clone CI run of b047f40, in percent of the settled atest:

.. list-table::
   :header-rows: 1

   * - Move, wait
     - tt
     - slow_cold
     - fast_hot
   * - 0000 to 1111, 18.8 ms
     - 0.0003
     - 0.0070
     - 0.0001
   * - 1111 to 0000, 18.8 ms
     - 0.0003
     - 0.0069
     - 0.0001
   * - 0111 to 1000, 9.2 ms
     - 0.0168
     - 0.0611
     - 0.0012
   * - vref's time constant on the one-step move (ms)
     - 2.28
     - 3.44
     - 1.34

- The 15-step moves close the filter's bypass, as above, and settle far sooner than their waits.
- In that run each of the nine runs took 9 to 23 s of ngspice beside the other benches.
- A 60 ms copy of the slow_cold one-step run ends within 0.0001% of the operating point, so the transient lands on the settled value that the bench compares with.
- A copy of the same run with the old 5 ms wait reads 0.206%, so the row fails a wait that short.

The trim corrects both the bandgap error and the EA offset. Only the divider ratio stays untrimmed.

The monitor is read as follows.

- Select 10 with test_en low, hold atest at its level (0 to 0.4 V), then raise test_en. The atest switch closes over about 1 us, so the tester may hold atest hard before test_en rises.
- Read the current 20 us after test_en rises or the load changes, as the monitor bench does.
- The VOUT and vref moves while entering and leaving test modes are bounded by the test sequence rows of the table, with skews up to 1 us between the two select bits and atest forced at 0 V or VIN.

Model
-----

``cruxquiet/model.py`` writes the regulator as its equations, and the model bench (``cruxquiet/model_bench.py``, bench ``model`` of ``signoff/cruxquiet.toml``) gives it every parameter from block simulations at the same corner, in the same run as a transistor simulation of the whole macro.

- **Reference.** VREF(T, code) = R3(code)·(1 + ε)·[(VBE(T) − Vos)/R2 + (VT·ln(n) − Vos)/R1], with R3(code) = R_fixed + Σ R_k, each segment shunted by its switch while its bit is low. The bandgap level runs alone at -20, 27 and 85 C and all 16 codes. VBE, the PTAT voltage (hence ln(n)), R1, R2, the trim segments (the resistors' own r_dc), the switch on-resistances (segment voltages at code 0), the amplifier offset Vos and the mirror error ε come from those operating points, and the model interpolates each over temperature through its three points.
- **Output.** VOUT = (VREF + Vos_ea)/β(sel)·L/(1 + L), with β from the divider alone and the DC loop gain L from the EA's and the pass array's admittances.
- **Supply rejection.** VOUT/VIN is the sum of four paths over 1 + T: the reference (the bandgap's supply gain, the filter, and the current that VIN pushes out of the inputs on vref), Cgd into the gate against the gate's capacitance and gm_ea·β, the EA's own supply injection, and the drain path. The parameters come from .ac runs of the EA (output held at the pass gate's voltage), the pass and sense array (extracted, each terminal moved in turn at 20 mA), the gate capacitor, the clamp and the bandgap level.

The bench prints each parameter with the simulation that gave it, the rejection of each path alone, and these figures. The agreement is from the CI run of 030a82e, extracted, without mismatch, at 20 mA and 40 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - PSRR at 10 kHz, model / transistors (dB)
     - 52.8 / 52.7
     - 53.7 / 53.5
     - 51.6 / 51.6
   * - PSRR at 100 kHz, model / transistors (dB)
     - 42.5 / 43.0
     - 42.6 / 43.2
     - 42.5 / 43.0
   * - PSRR at 1 MHz, model / transistors (dB)
     - 24.8 / 25.8
     - 24.9 / 26.1
     - 24.8 / 25.7
   * - PSRR at 10 MHz, model / transistors (dB)
     - 20.7 / 20.6
     - 20.9 / 20.8
     - 20.4 / 20.4
   * - Gap at 100 kHz, row model_psrr (dB, at most 3)
     - 0.52
     - 0.62
     - 0.46
   * - VOUT at code 1000, 20 mA, model / transistors (V)
     - 1.2045 / 1.2039
     - 1.2088 / 1.2081
     - 1.1995 / 1.1989
   * - Largest VREF gap to the bandgap run over 16 codes and 3 temperatures (mV)
     - 0.18
     - 0.20
     - 0.17
   * - Code from the trim on the model
     - 7
     - 7
     - 8

- The Cgd path sets the rejection from 100 kHz up. Every other path alone rejects at least 8.7 dB more at 100 kHz and 14.6 dB more at 10 MHz. At 10 kHz the reference path through the clamp's input on vref sets it.
- The trim on the model (the production procedure at 27 C and 3.3 V, then the output at -20 and 85 C and 3.0 and 3.6 V) is the project row model_trim_error, within ±2%. Its atest follows the corner's filter_r·filter_c and the corner's R_iso into 100 pF, which the bench prints as trim_filter_ms and trim_tester_ms, R_iso from the whole macro's operating point.
- With these lags ``signoff sim signoff/cruxquiet.toml model --corner tt -j 2`` takes code 1000 where a settled tester takes 0111. The settled readings of the two codes lie 0.345% below and 0.376% above the target, and the sweep's readings, 0.016% low from the lags, bring 1000 nearer. The trim error at the ends then reads 0.30 to 0.34%.
- The model compares with the transistors only without mismatch. ngspice draws each instance's mismatch in the order of its deck, so a mismatch sample's block runs are another die of the same spread (``doc/failures/model.rst``).
- The planted fault ``tests/faults/array_units_on_na.patch`` (two array npn on na) moves the model's VOUT at code 1000 from 1.2045 to 1.1357 V at tt, beside the transistors' 1.1351 V, in a run of the model bench on a patched copy of 030a82e.

Layout
------

The error amplifier and the pass and sense array are drawn by one short gdstk script each (``layout/ea.py``, ``layout/pass_sense.py``), which place the kit's PCells made one at a time by KLayout (``layout/pcells.py``). ``make layout`` writes the GDS under ``build/``, and the other nine cells are not drawn yet.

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
     - 80 pass and 4 sense units in 7 rows of 12, the sense units symmetric about the centre, a slotted TopMetal2 source plate and a Kelvin tap from its centre behind a resistor of its own

The pins are the cells' net labels, placed from the lower-left corner of each cell's bounding box, from ``make layout`` on commit f36d97c.

.. include:: layout_pins.rst

In the CI run of 030a82e ``signoff/ea.toml`` and ``signoff/pass_sense.toml`` both ended in SIGNOFF PASS. DRC ran the kit's KLayout deck on both cells, latch-up (LU.b) and the wide-line and slot rules included, and found no violation. The density rules were not run, since signoff runs them only on cells marked for density, and the antenna rules are not run. LVS matched both cells to their schematics. Each cell's own row read as follows in that run.

- **ea.** Open-loop gain at 1 Hz into 5 pF, the lower of the outputs held at 1.85 V and 2.35 V, 87.3 dB at slow_cold, the lowest corner, against at least 60 dB.
- **pass_sense.** Sense to pass current ratio against 1/20 at 1 and 20 mA, with the sense source forced to the pass source, within 0.00002% against ±1%.

That row could not fail on matching. It now takes 3 sigma of 30 mismatch samples, with the sense pin held on the Kelvin tap through the routes' resistances and the divider's current on the tap, and misses its ±1% at both loads (``signoff sim signoff/pass_sense.toml sense_ratio`` on 77054a3).

.. list-table::
   :header-rows: 1

   * - Load
     - Without mismatch
     - Mean
     - Sigma
     - 3 sigma about the mean
   * - 20 mA
     - -0.25%
     - -0.35%
     - 0.27%
     - -1.16 to +0.47%
   * - 1 mA
     - +0.08%
     - -0.08%
     - 0.58%
     - -1.83 to +1.68%

Extraction is capacitance only, so ``layout/pass_sense.py`` computes the resistance of the array's buses from their drawn widths and lengths and the kit's sheet resistance, and ``ip/regulator.sp`` carries it: 0.0614 Ohm on the drain bus, 0.0057 Ohm from the units to the Kelvin tap's place, 0.0029 Ohm from there to the vout pin, 5.2361 Ohm on the Kelvin route and 0.2164 Ohm on the sense route. The divider and the monitor's OTA sense the pass source at the kelvin pin. The tap reaches it through a 6 um by 0.5 um rsil of about 2 Ohm, which makes kelvin a net of its own for LVS. Extraction gives the units and the plate one node, so the benches take the tap at the units and read 0.11 mV more load regulation at 20 mA than the layout gives.

Magic's netlists have an instance for each gate finger, and each instance draws its own mismatch. The regulator benches therefore simulate netlists that ``layout/merge_fingers.py`` makes of them: the EA's with one instance for each schematic device, and the pass array's with one instance for each of its 84 drawn units. Both draw mismatch as their schematics do, and the pass array's also keeps the regulator benches from running 5 to 10 times slower.

``make layout-plot`` draws the pictures below.

.. image:: plots/layout_ea.png

.. image:: plots/layout_pass_sense.png

Curves
------

``make curves`` on a clean clone of 030a82e ran each curve's bench at tt, slow_cold and fast_hot with the extracted cells, and ``python3 -m cruxquiet.plots`` drew them from those runs. Each title names the run.

.. image:: plots/psrr.png

PSRR at 20 mA with 5 and 40 pF, and the model bench's curve at 40 pF beside each corner. The rejection at 1 kHz is 58.8 to 60.1 dB over the corners.

.. image:: plots/loop_gain.png

Regulator loop gain by double injection at tt, 40 pF, 1.2 V, at both load ends.

.. image:: plots/loadstep.png

Load step from 100 uA to 10 mA in 1 us and back, 5 and 40 pF.

.. image:: plots/release.png

Load release from 20 mA to 100 uA in 20 ns, both selections.

.. image:: plots/linestep.png

Line step, VIN from 3.0 to 3.6 V in 1 us and back, 40 pF, 100 uA and 20 mA. VOUT moves by 6.5 to 8.2 mV over the corners, the most when VIN falls at 20 mA at fast_hot.

.. image:: plots/powerup.png

Power-up with the 10 us ramp, 1.2 kOhm load, code 1000. sel falls 600 us after the ramp.

.. image:: plots/trim_codes.png

Feedback node against trim code for 12 mismatch samples at tt.

.. image:: plots/monitor_ratio.png

Monitor ratio against load current, 1 to 20 mA, both selections, atest at 0 V, without mismatch. The error against 1/20 lies between -0.48 and +0.83%.

Conditions and limits of use
----------------------------

- Every HV device whose gate can see more than 3.3 V has L of at least 0.6 um (NMOS) or 0.5 um (PMOS), because VIN reaches 3.6 V.
- A current pushed into VOUT peaks VOUT well above 1.32 V before the slow shunt takes it, even when it rises over 10 us. Nothing in the macro pushes current into VOUT, and the load domain must not either.
- At the crossings of the ranges, hot with slow transistors or at 3.0 V, a 20 ns release from 20 mA peaks VOUT at up to 1.357 V, above the load's 1.32 V rating (``make crossings`` on a clean clone of cbf71e7, ``doc/crossings.rst``). The clamp's fast path is too slow there, and the case stands in the pending list.
