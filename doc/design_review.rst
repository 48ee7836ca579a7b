Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked concrete cases by hand, and the plan was fixed before any circuit was drawn. A second reading of the plan later added the cases R-1 to R-4. Each row names the test or run in this project that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - The first plan's PSRR paths add by magnitude to just under 30 dB at 100 kHz, and the sense units' Cgd was left out.
     - breaks psrr_100k
     - Loop path 42 dB with gm_ea·β over all 84 units' Cgd, reference path 48 dB, EA injection and drain path 50 dB each. VREF at 0.9 V, so β is 0.75.
     - psrr bench at every corner and both loads; model bench, which prints each path's rejection alone beside the total at 10 kHz, 100 kHz, 1 MHz and 10 MHz
   * - DR-2
     - Two short sense units give a monitor ratio sigma of 2.3 to 2.7%, so 3 sigma plus systematic error reaches 7 to 9% at 1 mA.
     - breaks monitor_ratio
     - Pass and sense at L near 1 um, sense as 4 instances of at least 450 um² in all, OTA offset sigma at most 0.2 mV.
     - imon bench with 12 samples at three corners; ``make imon-samples`` for 200 samples at slow_cold
   * - DR-3
     - A PMOS-input OTA puts its mirror diode about 0.3 V above the level its output must reach, which is a systematic offset of several percent of the ratio. A cascode in a well at VIN cannot conduct at 1.0 V.
     - breaks monitor_ratio
     - Cascode in its own well tied to its source. The OTA as built differs from the plan's suggestion: an NMOS pair referred to VOUT would run in triode at 1.0 V and 20 mA at slow_cold, so a PMOS pair from VIN with long mirror stacks takes the systematic offset down by gain (46 dB at that corner).
     - imon bench, which prints sense_offset_mv and ota_out_v beside the ratio error in both selections
   * - DR-4
     - Shunt switches of 120 to 150 Ohm make the 0111 to 1000 carry 0.90 to 0.95% against 0.8%.
     - breaks trim_step
     - Each switch's on-resistance is about 3% of its own segment.
     - trim bench, all 15 steps at three corners
   * - DR-5
     - One npn against eight, with the kit's 10% area error per instance, spreads VREF by 2.4% sigma, beyond the trim range.
     - breaks trim_cover and output_error
     - 8 unit instances against 64, nominal halfway between codes 0111 and 1000, steps of 0.72%.
     - trim bench rows trim_cover and output_error, 12 samples; bgr bench
   * - DR-6
     - Poles at 3× and 5× the UGF give 49 degrees, and the EA mirror pole was not placed at all.
     - breaks phase_margin
     - Output pole at least 4× the UGF, every other pole at least 10×, UGF 1.0 to 2.9 MHz set by the gate capacitor, capacitors across the divider's upper sections.
     - loop bench, which prints pm_deg and ugf_hz at both loads, both capacitances and both selections
   * - DR-7
     - The noise budget left out the divider and the filter's kT/C.
     - margin on a stretch row
     - Each contribution budgeted apart, β of 0.75 lowers each one's gain.
     - noise bench, which prints each contribution beside vn_uvrms
   * - DR-8
     - The filtered reference reached atest through a gate alone, so a tester holding atest at 0 V pulled vref down, a skew between the test_sel bits passed through mode 00, and a forced atest could drive VOUT above the load's rating.
     - damages the load, moves the trim
     - vref reaches atest only through a follower that runs in mode 00. R_iso is 6 MOhm of rppd with its switch at the atest end, because 2 MOhm would let a tester left at VIN move VOUT by about 80 mV. test_sel changes only while test_en is low.
     - testmode bench and the rows test_entry_excursion, test_vout_peak, test_vref_excursion and atest_leakage; ``tests/test_trim.py``
   * - DR-9
     - At 3.6 V the trim switches, decode and mux gates see 3.6 V across their gate oxide.
     - device reliability
     - Every HV device whose gate can see more than 3.3 V uses L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the trim switches sit at the reference end of R3.
     - testmode bench, which prints vgs_max_v at every corner
   * - DR-10
     - A bench starting from an operating point can land in the bandgap's zero-current state and still read a good PSRR.
     - a locked row that cannot fail
     - Benches that start from an operating point print their figures only when VOUT is within 6% of target and the bandgap's PTAT voltage is in range.
     - ``tests/test_dead_bandgap.py`` with the case patch ``tests/cases/zero_bandgap.patch``, which pins the bandgap at zero current and finds no psrr figure printed. A ``.nodeset`` at the zero state was tried first and did not hold it.
   * - DR-11
     - A power-up bench judged against its own final value passes a regulator that never starts, and an ideal current sink drives a dead VOUT negative.
     - locked rows that cannot fail
     - The power-up bench judges against the nominal target, prints the run length as t_start when VOUT never arrives, and uses a resistor load.
     - planted fault ``tests/faults/no_startup.patch`` at both ramps; ``tests/test_measure.py``
   * - DR-12
     - An rhigh filter resistor spreads the filter pole by 2.6× over the corners.
     - breaks startup or psrr_100k
     - Filter resistor in rppd, pole 1.9 to 2.5 kHz at typical.
     - powerup at slow_cold with the 10 us ramp and psrr at fast_hot
   * - DR-13
     - The CI time was not measured, and reading trim codes through R_iso into 100 pF in a transient takes about 9 ms of simulated time a sample.
     - slows CI
     - The trim bench reads settled values by operating points.
     - one slow_cold trim sample took 45 s on one core, and a whole ``signoff run`` took 9 minutes on 8 cores
   * - R-1
     - With the npn off at power-up in the cold, both branch currents flow in R2 and an amplifier offset or mirror error of one sign can hold the bandgap there once start-up releases.
     - breaks function and startup
     - Start-up releases only once two sense npn, copies of the 8-instance side, carry the weak start-up current.
     - bgr bench and its row bgr_forced_startup, four start-ups from VIN = 0 with 3-sigma offset and mirror error forced in both signs at every corner
   * - R-2
     - The monitor was sized and checked at 1.2 V only, and at 1.0 V the cascode's overdrive shrinks.
     - breaks monitor_ratio at 1.0 V
     - Cascode and OTA output level sized for 1.0 V at slow_cold, and the benches run both selections.
     - imon bench (ratio error in both selections, 12 samples at three corners) and imonloop in both selections
   * - R-3
     - Every regulator bench stays on schematics, so source metal in the drawn pass device would move the monitor ratio and the load regulation unseen.
     - binding rows unchecked after extraction
     - The extracted ea and pass_sense netlists go back into the regulator benches, and the regulator level carries the pass array's bus resistance as computed from the layout, with the divider and the monitor's OTA at a Kelvin tap.
     - every regulator bench of ``signoff/cruxquiet.toml``, which simulates both cells' extractions; the rows load_regulation and monitor_ratio
   * - R-4
     - A fast load release takes VOUT above 1.32 V, and nothing measured it.
     - damages the load
     - A clamp at VOUT that sinks about 12 mA once fb passes vref by about 2%, and a release row limited to 1.32 V. Releases of 20 ns and slower are covered.
     - release bench and its row release_peak, both selections and both loads at every corner

Review of the first landing
---------------------------

The landed regulator was reviewed by reading its netlists and benches and by runs at one corner or more. Each case below names the bench or run that covers it. The figures are from the CI run of commit 7a69be6, after extraction, at tt, slow_cold and fast_hot, and the README's table gives every row on the schematic too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covering bench or run
   * - V-1
     - sel falling at 100 uA fired the clamp, which compared fb with vref, so VOUT dipped to 0.915 V with 40 pF and then sat near 1.04 V for about 400 ns.
     - The clamp has its own rppd tap string from VOUT and trips on VOUT itself at 1.224 V in both selections. The datasheet no longer says that sel may change at any time without a bound on the dip.
     - selchange bench, both edges, 100 uA and 20 mA, 5 and 40 pF, with the rows selchange_dip (lowest 0.954 V at slow_cold), selchange_peak, selchange_settle_fall and selchange_settle_rise
   * - V-2
     - Entering mode 10 with atest held at 0 V dipped VOUT by 34 mV at tt and 37 mV at fast_hot (100 uA, 5 pF), with 5.4 mA on atest.
     - The cause was the atest switch pulling mon_out to the tester's level in a nanosecond, which dragged the cascode's well (the sense node) down through its drain junction. The monitor's atest switches now take their gates through 1 MOhm and 1 pF. A delayed release of the cascode gate was tried first and did not move the dip.
     - testmode bench, monitor entry at 100 uA and 5 pF with atest held at 0 and 0.4 V, row test_entry_excursion (on entry 4.1 mV at tt and 4.9 mV at fast_hot, with 0.05 mA or less on atest)
   * - V-3
     - The clamp's cascode ran in triode at fast_hot (VDS 0.132 V against VDSAT 0.144 V), and a release kicked vref.
     - A narrower follower sink raises the cascode's drain, which now has at least 56 mV over VDSAT at every corner. The release bench prints the vref kick, which meets its row of 9 mV after extraction (8.26 mV at fast_hot) and misses it on the schematic (up to 11.8 mV in the 1.0 V selection). The kick comes from the EA's input pair at its rail and not from the clamp: fed from an ideal copy of vref, the EA leaves 0.2 mV.
     - release bench, rows release_peak and release_vref_kick
   * - V-4
     - The voltage-injected loop gain climbed back to +3 to +6 dB between 0.5 and 3 GHz, and the reviewers read about 4 dB of gain margin by double injection.
     - Not reproduced. With the current run at the same break, Tv·Ti is 1 within a few tenths of a dB above 300 MHz, which a passive divider between the divider's source impedance and the EA's input capacitance gives, and the combined loop gain is below -75 dB there. No series resistor went into the EA input. ``tests/test_double_injection.py`` runs the bench's own formula on a transconductor loop with a capacitive and an RC load at the break, and it matches the closed form within 1e-6.
     - loop bench by double injection to 20 GHz, which prints pm_deg over every crossing, gm_db and return_min, with the row gain_margin of 10 dB (29.8 dB or more)
   * - V-5
     - The clamp oscillated at about 90 MHz while it sank a steady current pushed into VOUT, and the mux's reference follower had no stability figure.
     - The clamp's fast path is a one-shot that disarms once its shunt current lasts, and a two-stage shunt amplifier with a Miller capacitor holds VOUT at 1.26 V while it sinks. Its loop is opened at the shunt drains, the one point that every path through the clamp passes. A push that rises in 100 ns still peaks VOUT far above 1.32 V before the slow shunt takes it, which stands in ``signoff/pending``.
     - clamploop bench, row clamp_phase_margin (77.9 degrees or more); clampsink bench, rows clampsink_ripple (0.55 mV or less) and clampsink_peak; followerloop bench, row follower_phase_margin with the tester's 100 pF and with atest open (86.9 degrees or more)
   * - V-6
     - ``make check`` ran pip on the system interpreter, which a Debian python3 refuses.
     - The Makefile makes a venv under ``build/`` and puts its ``bin`` first on PATH for the tests and every command bench. ``.ci/run`` installs python3-venv when it is missing.
     - ``.ci/run`` on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME
   * - V-7
     - The pin drivers and the tester model were typed in eight benches.
     - ``benches/fixture.inc`` holds the supply resistor, the 1 kOhm pin drivers, the trim code and the tester, and every whole-macro deck includes it. The trim bench's deck is written by Python with a source on every pin, because the procedure drives each pin itself.
     - every whole-macro bench
   * - V-8
     - The 200-sample monitor run and the EA offset under mismatch were planned and not run.
     - Both run as make targets on the schematics, and the datasheet records the pre-trim spread, the EA offset, the monitor ratio's spread and the error after trim against the plan. The pre-trim sigma and the EA offset sigma miss the plan's budgets, and the trim range still covers the spread.
     - ``make trim-samples`` (100 samples at tt) and ``make imon-samples`` (200 samples at slow_cold)

Later changes
-------------

The gate capacitor changes the loop that DR-6 placed, so its cases were worked against the plan's budgets before it was kept. The figures are from the runs named in ``doc/failures/regulator.rst`` and from CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covering bench or run
   * - L-1
     - 11.25 pF more at the gate lowers the loop's unity-gain frequency, which could leave the load step's undershoot, the release peak or the sel change settling past their rows, and could bring the output pole nearer.
     - None needed. The unity-gain frequency falls from about 1.8 to 1.4 MHz at tt, inside the plan's 1.0 to 2.9 MHz, and the output pole stays where it was, so the phase margin rises. The undershoot, release peak and selchange figures stay met at every corner.
     - loop, loadstep, release and selchange benches at every corner; psrr for the 10 MHz stretch row
   * - L-2
     - The model's gate node would leave out the new cell and read the 10 MHz rejection 2 dB low.
     - The gate capacitor is a cell of its own, which the model bench runs alone for its capacitance.
     - model bench at every corner, which prints the model's and the transistors' PSRR at 10 MHz

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landing with the EA and the pass array drawn, the model and the datasheet was reviewed by reading and by one-corner runs on the extracted netlists. The figures below come from the ``signoff sim`` runs named in each row and in the failure notes, on the extracted EA and pass array with the other cells as schematics. The CI run named in the README's table gives every row at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covering bench or test
   * - W-1
     - A push of 5 mA into VOUT in 100 ns at slow_cold and 40 pF peaked VOUT at 2.26 V. When the one-shot fast path disarms, the slow shunt's gate is still low, and nothing sinks the push while it rises.
     - Not fixed. Three clamps with one shunt gate, driven by the fast path and held by the slow amplifier, were built and measured (Overshoot clamp, section One shunt gate). The best brought the push peak to 1.29 to 1.38 V at slow_cold but raised the release peak from 1.31 to 1.375 V, a row that was met, because its injector starts 10 to 20 ns after the edge. The two-shunt clamp stays, and clampsink_peak stays in ``signoff/pending`` with its figures.
     - clampsink bench, row clampsink_peak at every corner, both pushes and both loads
   * - W-2
     - While the fast path is armed during a push, VOUT oscillated between 1.08 and 1.35 V, and neither bench judged that state.
     - The benches now judge it. clampsink prints the lowest VOUT and the peak-to-peak VOUT from the push's start, and clamploop holds the fast path armed by grounding its timing node. On the two-shunt clamp all three new figures miss and stand in ``signoff/pending``. The circuit fix is the one of W-1, which is not built.
     - clampsink rows clampsink_dip (at least 1.14 V) and clampsink_armed_ripple (at most 60 mV); clamploop row clamp_armed_phase_margin (45 degrees), beside clamp_phase_margin for the disarmed path
   * - W-3
     - Noise read 80.4 uVrms at fast_hot against the 60 uVrms stretch row, 88% of the power being bandgap flicker under the 2.2 kHz filter pole.
     - The filter is 64 MOhm of rhigh and 31.1 pF in four MIM devices, a pole near 80 Hz at tt. A timer from the bandgap's mirror holds a bypass switch across the resistor from power-up until about 200 us after the bandgap runs, when vbg is within 0.1% of its final value, and a latch then holds it open. The first bypass, a window comparator on vref against vbg, was held half on by the simulator's shunt offset, and the second opened at low VIN on a slow ramp (Reference filter, attempts 1 and 2). Noise reads 47.3, 41.6 and 54.1 uVrms at tt, slow_cold and fast_hot, and power-up at slow_cold falls from 348 to 38 us. A kick on vref now decays with the filter's 2 ms, and its peak stays within its rows. With vref behind 64 MOhm the opened regulator loop carries a right-half-plane pole pair from VOUT's coupling into vref, and the margin measurement takes its phase back by a whole turn (Reference filter, section After the merge).
     - noise at three corners; powerup at both ramps; release rows release_vref_kick and release_peak; testmode row test_vref_excursion; bgr row bgr_forced_startup
   * - W-4
     - The trim procedure picked code 0000 or 1111 with no error for a die beyond the range, and assumed a 1 GOhm tester, so a 100 MOhm tester left 5.7% of error.
     - The procedure refuses a die whose nearest code is an end code with more than half a step left, reads the chosen code once more and refuses the die if it moved by half a step, and takes the tester's input resistance as a calibrated value. The model dies count a refused die as a loss.
     - ``tests/test_trim.py``: dies 5.8% and 20% out in both directions refused, 5.7% trimmed, two tester resistances giving the same code, an uncalibrated tester moving it, a drifting re-read refused in both signs, garbled resistances; ``tests/test_model.py`` and ``tests/test_dies.py`` on the model; the trim bench prints the re-read as feedback_trimmed_v
   * - W-5
     - pass_sense's own row forced the sense and pass sources together on identical units and read 0.00002%, so it could not fail on matching.
     - The row takes 3 sigma of 30 mismatch samples at 20 mA and a second row at 1 mA, with the routes' resistances and the divider's current in the bench. Both miss their ±1% (-1.16% and -1.83 to +1.68%) and stand in ``signoff/pending``. The array keeps the sizes of the monitor's budget, 3.5% at 3 sigma, which the monitor_ratio row holds. The configuration comments say what each netlist draws.
     - ``signoff/pass_sense.toml`` rows sense_ratio and sense_ratio_1ma
   * - W-6
     - The Kelvin tap was labelled vout beside the vout pin, 37 Ohm from the plate through single vias, and LVS could not tell it from the power pin.
     - kelvin is a port of pass_sense in the schematic, the layout and the regulator. Its route has via arrays and measures 5.2 Ohm. signoff's LVS takes two port labels on one metal net for shorted ports, so the tap leaves the plate through a 2 Ohm rsil, which carries only the divider's 5 uA.
     - LVS of ``signoff/pass_sense.toml`` with the kelvin port; the planted fault ``tests/faults/sense_on_plate.patch`` still caught
   * - W-7
     - The extracted EA kept one instance per gate finger, so its input pair averaged eight mismatch draws and its offset fell to about a third of the schematic's.
     - ``layout/merge_fingers.py`` merges the EA's extraction into one instance per schematic device, and every regulator bench simulates that netlist. ``make trim-samples`` now runs on the extracted cells. On 100 samples at tt the EA offset sigma reads 1.29 mV (schematic 1.23 mV) and the feedback node before trim 1.09%.
     - ``make trim-samples``, recorded in the datasheet; ``tests/test_merge_fingers.py``
   * - W-8
     - The crossings table predated the gate capacitor, and PSRR at 10 MHz missed at every crossing with no pending row.
     - ``make crossings`` reran on today's netlists and wrote its table. Every figure that misses at a crossing has its row in ``signoff/pending``.
     - ``make crossings``, its table in the crossings notes

The crossings of the first landing that stopped the simulator were traced as well. At fast_high_cold the monitor's bias line fell 2.8 V in under a nanosecond when test_en rose and kicked the bandgap, so the monitor's bias switch now ramps its gate over about a microsecond. At fast_low_hot the start-up stopped with a numerical failure in an npn although no node moved faster than 2 V/us, so the bgr and powerup benches limit their step to 0.2 us (Whole macro and trim, section Crossings that stopped the simulator).

Review of the repairs landing
-----------------------------

The landing with the 80 Hz reference filter and its power-up bypass was reviewed by reading its netlists and measurement code, with one-corner runs of copies of the power-up bench that changed only the VIN or trim waveform, and a model loop run through the margin code. The figures below come from the runs named in each row and in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covering bench or test
   * - X-1
     - The trim waited 5 ms a reading, set from R_iso into the tester's 100 pF alone, while the reference filter lies in the same path. In mode 01 at slow_cold atest still read 1.44% above its settled value 5 ms after a move from 1111 to 1000, so a die near mid-range read a step away at the verify read and was refused. Both tester back ends took waiting as free.
     - Each wait comes from both lags at their slowest (filter 3.46 ms, from the model bench at slow_cold, and 0.66 ms of R_iso into 100 pF), for every earlier move, so that each reading lies within 0.07% of its settled value, a tenth of a step. The test time per die is 161 to 180 ms. The model back end's atest follows both lags (Trim waits in the integration notes).
     - trimsettle bench, row trim_settle at three corners for moves of 15 steps up and down and one step; ``tests/test_trim.py`` on the model back end with the lags, where the old 5 ms wait makes dies near mid-range take another code or be refused
   * - X-2
     - The bypass latch stayed set through a VIN dip. With VIN at 1.0 V for 2 ms (tt, 1 mA, 40 pF), vref drained through the 64 MOhm resistor, and VOUT read 0.889 V 100 us after VIN was back and 1.111 V after 3 ms.
     - A reset device empties the timer, which frees the latch and closes the bypass, while VIN is under about 2 V or the core mirror stops, and for about 1 us whenever vref leaves a window of about 3% around vbg on either side. Under the first two holds vref is emptied as well, so VOUT starts again as at power-up. The window reaches the reset through a capacitor, so no loop closes at DC (Reference filter notes, section Re-arm after a VIN dip).
     - brownout bench, rows brownout_recovery and brownout_peak, VIN at 0, 1.0, 1.4 and 1.8 V for 100 us and 2 ms at three corners; window bench, rows filter_window_lower and filter_window_upper at 3 sigma of 12 samples at three corners; the noise, powerup, release and psrr rows at three corners; ``tests/test_measure.py`` for the brown-out measure
   * - X-3
     - The loop bench opened the loop at fb, and VOUT's coupling into vref through the clamp's input gate stayed closed inside the opened loop, which gave it a right-half-plane pole pair. The margin code took the resulting lead back by a turn, so a model loop of that structure, unstable when closed, read 356.9 degrees of phase margin.
     - The loop bench opens the loop at the pass gate, between the EA's output and the gate net, where every loop through VOUT passes, with voltage and current injection as before. The margin code takes no turn back and refuses a loop gain that leads at its crossing (Regulator loop notes, section Loop break at the pass gate).
     - loop bench, rows phase_margin and gain_margin at three corners; ``tests/test_measure.py`` with the model loop opened at fb (refused) and at the gate (negative margin) and its stable twin (86.2 degrees)
