Regulator loop: failures met during design
==========================================

Load step undershoot
--------------------

- The first EA gave 105.5 mV of undershoot at fast_hot with 40 pF, in a scratch deck with a stand-in reference.
  The EA was slew limited. Its output can source only the 35 uA of one folding sink, while the gate
  needs about 64 pF (pass Cgs, Cgd and Cp) times the VGS step within the 1 us edge.
- We added two NMOS slew-boost devices, one on each folding node. A folding node rises only when the
  input pair is fully unbalanced. Then the boost pulls the PMOS mirror gate or the EA output down.
  They stay off at the 0.4 V that the folding nodes hold in normal operation. Undershoot fell to 55 mV at
  fast_hot, and the loop's phase margin did not move.

EA headroom setup
-----------------

- With the inputs overdriven and only the gate capacitance as load, the EA output rose to VIN, so the
  headroom read 0 mV. That figure says nothing about gain.
- Holding VOUT at 1.2 V with a voltage source sent amperes through the pass array at the top of the sweep,
  and the operating point failed at slow_cold.
- We now sweep the load of the closed regulator far past 20 mA. The highest gate level counts while VOUT
  stays within 1 mV of its 20 mA value.

Load release overshoot
----------------------

- A 20 mA to 100 uA release in 20 ns drives VOUT to 1.49 V at tt, above the load's 1.32 V rating. The
  source follower takes up the step in its own VGS long before the loop can pull the gate down, and VOUT
  then drains only through the load and the divider.
- This is not fixed. An edge of 200 ns keeps VOUT within 1.32 V at tt. A shunt clamp at VOUT that conducts
  about 20 mA above roughly 1.28 V is the likely fix.

Whole-macro benches at slow_cold
--------------------------------

- psrr, loadreg, loadstep, noise and release print nothing at slow_cold. The whole macro's operating point
  fails there and falls back to a transient one. That run ends with vref at 0.08 V, because the reference
  filter has a long time constant, so the DR-10 gate withholds the figures.
- With stand-in monitor and mux cells the same decks converge at slow_cold, so the failure sits in imon
  or test_mux (ngspice reports a singular matrix at the mux node isolation6).

Bench pitfalls
--------------

- In a control-section ``let``, the characters ``<`` and ``>`` redirect output. We use ``lt`` and ``gt``.
- In ``foreach``, ``$device.nsg13_hv_nmos`` is read as one variable name. We put the model suffix in the
  loop items.

Loop gain at high frequency
---------------------------

- The loop bench first opened the loop by a voltage source alone at fb and ea_inn, and its curve climbed back to +3 to +6 dB between 0.5 and 3 GHz. We added a current run at the same break and combined the two (Middlebrook). Above about 300 MHz the voltage and current ratios are reciprocal, Tv·Ti = 1 within a few tenths of a dB, which is what a passive divider between the divider's source impedance and the EA's input capacitance gives, and the combined loop gain falls below -75 dB there. We found no path with gain around the loop at those frequencies, so no series resistor went into the EA input. The gain margin reads 29 dB or more at every load, capacitance and selection at the three corners (loop bench, double injection to 20 GHz), against the project's row of 10 dB.

Loop break at the pass gate
---------------------------

- With vref behind the 64 MOhm filter, VOUT's coupling into vref through the clamp's input gate
  formed a second loop, through the EA, that stayed closed while the loop bench opened the loop at
  fb. That inner loop gave the opened loop a pair of right-half-plane poles, and the margin
  measurement took the resulting lead back by a whole turn. A model loop of that structure (gain
  3000, poles at 300 Hz and a double pole at 0.3 MHz, divider 0.75, coupling 0.003 rising through
  80 Hz) is unstable when closed, with poles at 6.9 kHz ± j314 kHz, yet read a phase margin of
  356.9 degrees. The wrap could therefore pass an unstable loop.
- Cause: a break that leaves a loop closed inside the opened one. Fix: the bench opens the loop at
  the pass gate, between the EA's output and the gate net, where every loop through VOUT passes,
  with the same voltage and current injection. The measurement no longer wraps, and refuses a loop
  gain that leads at its crossing of unity. ``tests/test_measure.py`` holds the model loop opened at
  fb (refused), opened at the gate (negative margin, no gain margin) and its stable twin with the
  double pole at 20 MHz (86.2 degrees).
- ``signoff sim signoff/cruxquiet.toml loop``, extracted, at tt and then at slow_cold and fast_hot,
  on the netlists of commit 663a34c: the phase margin reads 80.96 degrees at worst (fast_hot, 40 pF, 100 uA, 1.0 V) and the
  gain margin 32.04 dB, the figures of the break at fb before the filter. The phase of the opened
  loop now falls from 0 degrees at 1 Hz with no lead anywhere in the sweep.

Stretch rows: output noise and PSRR at 10 MHz
---------------------------------------------

Every run below started from commit 92289c4. An attempt's figures come from the bench runs named
with it. The path splits come from scratch copies of the run decks under ``build/``, which the
product does not use.

Output noise split
~~~~~~~~~~~~~~~~~~

- We ran ``signoff sim signoff/cruxquiet.toml noise --corner fast_hot --schematic``, wrote every
  device's spectrum from a copy of its deck and integrated each from 10 Hz to 100 kHz. The total
  is 80.4 uVrms at fast_hot, and the flicker noise of the bandgap below the filter's pole makes
  most of it. The output density is 10.8 uV/rtHz at 10 Hz, and 48 uVrms has built up by 100 Hz
  and 66 uVrms by 1 kHz, so the reference filter cannot remove it.

  ================================  ============  ===============================================
  Block                             uVrms         Leading devices (uVrms)
  ================================  ============  ===============================================
  bandgap amplifier                 53.4          input pair 24.8 each, PMOS mirror 22.4 each,
                                                  folding sinks 17.6 each
  bandgap core                      53.1          branch nb 41.4, branch vbg 26.3, branch na 15.2,
                                                  R1 11.8, npn 8.9 together
  reference filter resistor         21.2          kT/C of 20 pF times 1/beta
  divider                           12.1          upper string units 4.7 each
  EA                                9.6           input pair 5.9 each, sinks 3.2 each, PMOS loads
                                                  1.3 each
  trim resistor                     4.4
  ================================  ============  ===============================================

- The flicker part is 39.1 of the 41.4 uVrms of branch nb, and 19.1 of the 24.8 uVrms of each
  amplifier input device.

PSRR path split at 10 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~

- We ran ``signoff sim signoff/cruxquiet.toml psrr --corner fast_hot`` (extracted, 18.17 dB with
  40 pF). In a copy of its deck each group of blocks had its own AC source in its VIN branch, and a
  current source into the gate gave the follower gain and the gate impedance.

  ====================================================  ==============
  Path, fast_hot, 40 pF, 10 MHz                         vout/vin (dB)
  ====================================================  ==============
  pass drain (Cgd into the gate, drain to source)       -18.3
  EA supply                                             -54.0
  control pins through their 1 kOhm                     -59.0
  divider, clamp, monitor and mux supplies              -82.7
  bandgap and reference filter                          -101.5
  ====================================================  ==============

- The drain path is all of it. The gate moves by -17.2 dB, the follower passes 0.83 of that to
  VOUT, and what reaches VOUT from the drain without the gate is about -43 dB. The gate impedance is
  490 Ohm, or 32.5 pF, of which Cp is 15 pF. The rest is Cgd (about 4.5 pF from the gate's move),
  Cgs times 1 - Av, the EA output and what loop gain is left at 10 MHz. The plan's estimate
  Cgd/(Cgd + Cp + Cgs·(1 - Av)) holds, and the only lever outside the drawn pass array is more
  gate capacitance to vss.
- Scratch copies of that deck with cap_cmim units of 50 um by 50 um (3.75 pF each, as in Cp) from
  the gate to vss read 19.69 dB with two units, 20.35 dB with three and 20.95 dB with four. None of
  these went into ``ip/regulator.sp``, so no binding row has been run with them.

Noise attempt 1: bandgap mirror area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: the nine devices on the bandgap mirror gate (three branches, three bias outputs, the
  amplifier's tail and two bias copies) got twice the width and twice the length, so four times
  the area at the same W/L and gm/ID. The split named branch nb, branch vbg and branch na first.
- ``signoff sim signoff/cruxquiet.toml noise bgrloop bgr iq psrr powerup --corner
  tt,slow_cold,fast_hot -j 2`` read 68.17 uVrms at fast_hot, 60.96 at tt and 55.34 at slow_cold.
  The bandgap loop's margin rose from 82.7 to 84.9 degrees at slow_cold. The powerup bench at
  fast_hot with the 10 us ramp stopped with 'timestep too small' in an npn 4.4 us after the ramp,
  so the rows function, startup, startup_overshoot and npn_vce had no figure there.
- A start-up device four times wider (W=160u, to pull the larger gate capacitance as fast as
  before) let that run pass (243.3 us). The whole set of reference and gate benches then ran on the
  same change, ``signoff sim signoff/cruxquiet.toml noise bgrloop bgr iq psrr powerup testmode
  release loop loadstep selchange easwing clamploop clampsink loadreg --corner
  tt,slow_cold,fast_hot -j 2``. Noise read 68.17 uVrms at fast_hot. Every row that these benches
  hold stayed met with figures within a few tenths of a unit of the CI run, with startup at
  347.8 us (slow_cold), except two. The iq bench at tt and the bgr bench at tt and fast_hot
  stopped with 'timestep too small' in an npn about 13 us into the run, so the quiescent and
  bgr_forced_startup rows had no figure.
- Reverted, because two binding rows could not be measured.

Noise attempt 2: bandgap amplifier area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: with the mirror as it was, the amplifier's input pair got twice its area (W=240u), the
  PMOS mirror and the folding sinks four times at the same W/L, and the sinks' bias devices the
  same length as the sinks. The split named these six devices next after the mirror. In a scratch
  deck, attempts 1 and 2 together read 55.3 uVrms at fast_hot.
- ``signoff sim signoff/cruxquiet.toml noise bgrloop bgr iq psrr powerup --corner
  tt,slow_cold,fast_hot -j 2`` read 69.40 uVrms at fast_hot, 65.46 at tt and 62.59 at slow_cold.
  The bandgap loop's unity-gain frequency read 0.36 MHz at tt, against 0.14 MHz in attempt 1, and
  its margin fell to 78.5 degrees at slow_cold. The iq bench at all three corners, the powerup bench at tt, at
  fast_hot and at slow_cold with the 1 ms ramp, and the bgr bench at tt stopped with 'timestep too
  small' in an npn of the core or the start-up's sense pair.
- Reverted, because the quiescent, function, startup and bgr_forced_startup rows could not be
  measured.

Noise attempt 3: degenerated bandgap mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: with every size as it was, each of the nine devices on the bandgap's mirror gate got a
  source resistor in rppd with the same 0.4 V drop, 69 kOhm on a core branch and scaled with 1/W
  on the bias outputs, the amplifier's tail and its two bias copies. With gm·R near 2, the
  mirror's own flicker current falls by about 3, and the gate capacitance, which the first two
  attempts grew, stays as it was.
- ``signoff sim signoff/cruxquiet.toml noise bgr iq --corner tt,slow_cold,fast_hot -j 4``,
  extracted, on commit 251aebc with the resistors added: noise read 55.76 uVrms at tt and 49.41 at
  slow_cold, under the stretch target. At fast_hot the noise bench's operating point failed and
  ngspice fell back to a transient operating point, which stopped with 'timestep too small'. The
  iq bench at tt stopped with 'timestep too small' in an npn of the core 14 us into the run. The
  bgr bench's forced start-ups settled as low as 0.806 V against 0.846 V, because its forced
  mirror error is an undegenerated device, which now carries far more than the 0.9% it stands for.
- Reverted, because the quiescent and noise rows had no figure at every corner. The bench's forced
  error would need resizing against a degenerated branch as well.

PSRR at 10 MHz: a gate capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: a cell of its own, ``ip/gate_cap.sp``, puts three 3.75 pF MIM units from the gate to
  vss beside Cp, 11.25 pF in all. The split above and the model's paths both name Cgd against the
  gate's capacitance as the whole of the 10 MHz figure (the model reads 19.7 dB for that path alone
  at tt without the units).
- ``signoff sim signoff/cruxquiet.toml psrr loop loadstep release selchange --corner
  tt,slow_cold,fast_hot -j 3`` and ``signoff sim signoff/cruxquiet.toml powerup testmode clamploop
  clampsink easwing noise iq loadreg followerloop --corner tt,slow_cold,fast_hot -j 3``, extracted,
  on commit c304275 with the units added: PSRR at 10 MHz reads 20.35 to 20.83 dB, so the stretch
  row is met at every corner and load. Every binding and project row that these benches hold stays
  met. PSRR at 100 kHz reads 43.00 dB at worst, the phase margin rises to 81.0 degrees and the gain
  margin to 32.1 dB, the undershoot is 53.0 mV, the release peak falls to 1.3123 V and the selchange
  dip rises to 0.980 V. The loop's unity-gain frequency falls to about 1.4 MHz at tt.
- Kept. The model bench runs the cell alone for its capacitance, and its PSRR at 10 MHz agrees with
  the transistors within 0.1 dB at the three corners.

What is left
~~~~~~~~~~~~

- Both noise attempts lower the figure as the split predicts, and both break the bandgap's
  start-up transient in ngspice. The same 'timestep too small' at the start-up release is already
  known at the crossing fast_low_hot. Before another size change in the bandgap, the start-up
  release needs to pass these transients at every corner.
- The reference filter's capacitor can take at most its own 21.2 uVrms share of the noise, so it
  cannot meet the row alone.
- The noise row was met later by a filter pole near 80 Hz with a bypass at power-up, with the
  bandgap as it was (Reference filter notes, section "The design").
