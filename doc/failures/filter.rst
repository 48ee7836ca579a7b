Reference filter: failures met during design
============================================

The design
----------

- The filter is a 64 MOhm rhigh resistor from vbg to vref and four 7.8 pF MIM devices of 72 um by
  72 um, 31.1 pF in all, so the pole sits near 80 Hz at tt, 52 Hz at slow_cold and 130 Hz at
  fast_hot. It replaces the 3.6 MOhm rppd and 20 pF of 2.2 kHz, under which the bandgap's flicker
  noise made 88% of the output noise (Regulator loop notes, section "Output noise split").
- A bypass shorts the resistor at power-up. An NMOS switch with 100 kOhm of rppd in series joins
  vbg to vref while its gate is high. A 16 nA copy of the core mirror charges a 1.6 pF MOS
  capacitor, and the switch opens once that timer node passes three NMOS thresholds, about 1.8 V at
  tt. A latch then holds the switch gate at vss. At rest the only current is the 50 nA pull-up of
  the switch gate, which flows to vss through the latch.
- The timer starts only once the bandgap runs, and its level is absolute, so during a slow VIN ramp
  the switch opens only after VIN has passed about 2 V.
- A reset device empties the timer again, which lets the latch go and closes the switch, while VIN
  is under about 2 V or the core mirror carries no current, and for about 1 us whenever vref leaves
  a window of about 3% around vbg (attempt 6). The timer then runs again as at power-up.

Results
-------

Every figure below is on the schematic of the undrawn cells, with the EA and the pass array
extracted, from ``signoff sim signoff/cruxquiet.toml powerup bgr noise --corner
tt,slow_cold,fast_hot -j 2`` and ``signoff sim signoff/cruxquiet.toml release testmode loadstep
psrr iq model --corner tt,slow_cold,fast_hot -j 2``.

=====================================  ===========  ===========  ===========
Figure                                 tt           slow_cold    fast_hot
=====================================  ===========  ===========  ===========
noise, uVrms                           47.26        41.62        54.07
of which filter resistor, uVrms        14.32        12.22        16.80
of which rest, uVrms                   43.53        38.21        49.97
startup, 10 us ramp, us                32.1         38.2         26.6
bypass opens, 10 us ramp, us           218          248          182
VIN when the bypass opens, 1 ms ramp   2.37 V       2.67 V       2.01 V
lowest forced start-up VREF            0.8774 V     0.8800 V     0.8742 V
=====================================  ===========  ===========  ===========

- When the switch opens, vbg is within 0.1% of its final value at every corner and ramp (a copy
  of each power-up deck with the switch gate and vbg saved).
- The switch leaks 6.6 fA from each junction at fast_hot, with its gate at -0.88 V and 7 mV across
  it, which moves vref by under 1 uV through the resistor.
- At rest vref sits below vbg by 7.4 mV at fast_hot, 11.3 mV at tt and 15.6 mV at slow_cold (operating
  points in copies of the noise decks). The [spice] option rshunt puts 100 GOhm from every
  node to ground, internal nodes of the devices on vref included (14 extracted EA input devices,
  the clamp's, the mux follower's and the four filter capacitors), and that draws about 185 pA
  through the resistor. The kit models no gate current, and silicon has no such shunt. The trim
  takes the offset out at 27 C, and the trim and model benches read the same operating point.
  The model has no such current, so the model bench's VOUT gap reads 15.0, 20.8 and 9.8 mV at tt,
  slow_cold and fast_hot.

Attempt 1: a window comparator on vref
--------------------------------------

- Change: the filter above with a PMOS pair comparing vref with vbg, whose two sides were compared
  with 1.08 times half the tail current, so the switch closed whenever vref was more than about
  0.8% from vbg. A kicked vref would then return at once.
- ``signoff sim signoff/cruxquiet.toml noise --corner fast_hot`` read 53.99 uVrms, and
  ``signoff sim signoff/cruxquiet.toml noise --corner tt,slow_cold -j 2`` read 130.47 and
  119.66 uVrms. An operating point in a copy of the noise deck showed vref 9.8 mV below vbg at tt
  and the switch gate at 1.44 V: the comparator held the switch half on at the window's edge.
- Cause: the rshunt offset above sits at the window's edge. The comparator cannot tell it from a
  real error. Fix: a bypass that does not look at vref at rest.

Attempt 2: a timer with an inverter at half VIN
-----------------------------------------------

- Change: the timer capacitor drove a plain inverter on the switch gate, so the switch opened when
  the timer passed about VIN/2.
- ``signoff sim signoff/cruxquiet.toml noise psrr --corner tt,slow_cold,fast_hot -j 2`` read the
  noise figures of the table above and 43.29 dB at 100 kHz at worst. ``signoff sim
  signoff/cruxquiet.toml powerup bgr --corner tt,slow_cold,fast_hot -j 2`` gave startup of 16.9 to
  23.1 us with the 10 us ramp. With the 1 ms ramp VOUT ended 15 to 35% low and t_start read the run's
  1,900 us at every corner: at tt the switch opened at VIN = 1.14 V with vref at 0.46 V, and the
  filter then took milliseconds. The bgr bench stopped with 'timestep too small' in an npn 13.5 us
  into the run at tt and fast_hot.
- Cause: the threshold scales with VIN, and at low VIN the switch is weak and the bandgap not
  settled. Fix: an absolute threshold of three NMOS thresholds and a latch.

Attempt 3: an absolute threshold and a latch, kept
--------------------------------------------------

- The first latch set at power-up, before the pull-up started, and VOUT stayed 51 to 84% low. Its
  path now also passes a device on the timer.
- With the switch straight on vbg, or through 10 kOhm, the power-up bench stopped with 'timestep
  too small' in an npn of the core at the start-up release (14 us, slow_cold), and with a strong
  latch at the switch's release (213 us, tt). 100 kOhm in series and long latch and inverter
  devices pass every corner and ramp.
- At slow_cold the stack held the switch gate at 1.58 V, above the inverter's threshold, so the
  latch never set and the switch stayed partly on after power-up. The noise bench did not show it,
  because its operating point finds the latched state. An inverter pull-down 1/40 of its pull-up in
  W/L sets the latch at every corner. The table above is from this circuit.
- The test that runs the psrr deck on the schematic at tt had no rshunt. Its operating point failed,
  as before, and the transient one that ngspice falls back to ended long before the 2 ms filter had
  charged, so VOUT read 0.72 V and no rejection was printed. The test now takes the benches' own
  [spice] options.

After the merge
---------------

The first clean-clone CI run with this filter (commit c62267c) and ``make crossings`` on the same
netlists showed three more failures.

- The loop bench read a phase margin of 440.9 to 452.6 degrees. With vref behind 64 MOhm, VOUT's
  coupling into vref closes a second loop inside the opened one, and the opened loop gains a pair of
  right-half-plane poles: its phase rises from 0 to +180 degrees by 200 Hz while its magnitude
  falls. The phase at the crossing then sits a whole turn above the margin's. The loop's
  encirclements of -1 match the two poles, and the load step, release and selection change benches
  settle, so the closed loop is stable. The margin measurement now takes a phase above +180 degrees
  back by whole turns, which can only lower a margin, and reads 80.9 degrees at worst, as before the
  filter. ``tests/test_measure.py`` has a loop with such a pole pair.
  The repairs landing replaced this. The loop bench now opens the loop at the pass gate, where the
  opened loop has no such poles, and the margin code takes no turn back (Regulator loop notes,
  section Loop break at the pass gate).
- The release bench at tt and 40 pF stopped with 'timestep too small' in a start-up npn of the core
  218 us into the run. Saved at a finer step, the bypass latch drops the switch gate by 1 V in 30 ns
  there, and vbg dips 0.9 mV. A capacitor on the latch node, alone or behind 1 MOhm to the switch
  gate, slowed the 50 nA pull-up so much that the switch never closed at power-up, and VOUT stood
  10 to 21% low at 600 us (``signoff sim signoff/cruxquiet.toml release powerup bgr``, three
  corners). We kept the latch as it is and limit the release bench's step to 50 ns.
- The imonloop bench at the crossing fast_high_cold lost its operating point: gmin and source
  stepping failed, and the transient operating point ended with vbg at 0.76 V and vref at 0.67 V.
  A ``.nodeset`` of the timer at VIN and the switch gate at vss gives the operating point at once in
  a scratch copy of the deck. The imonloop bench now carries that hint, with the re-arm's rest
  state added. At 1 mA the crossing reads 65.3 degrees, and at 20 mA its operating point still fails
  (Crossings, section What misses).

Re-arm after a VIN dip
----------------------

The latch of attempt 3 stayed set through a VIN dip. With VIN at 1.0 V for 2 ms at tt, vref drained
through the 64 MOhm resistor and VOUT read 0.889 V 100 us after VIN was back (design review X-2). The
bypass must close again whenever vref is far from vbg, in either direction and whatever the cause,
and then open as at power-up.

Attempt 4: the window wired to the reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: two NMOS pairs, each unbalanced 8 to 7 in width, compared vref with vbg from either side,
  about 1% apart. Either output raised a flag that drove a reset device on the timer, and a weak
  PMOS pull-up raised it when the core mirror carried no current. rshunt went to 1 TOhm in all
  three configurations, so that its offset on vref fell well inside the window.
- Result: the flag, the latch and the switch closed a loop. Once the leakage through the filter
  resistor exceeded the window, as under gmin stepping, that loop had no equilibrium, and the noise
  deck's operating point failed at slow_cold.

Attempt 5: an operating point hint in the cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Change: a ``.nodeset`` in the filter's subcircuit started the timer at VIN and the switch gate and
  the flag at vss.
- We replaced it by attempt 6, since a hint only starts Newton near the state at rest and leaves the
  loop without an equilibrium in the cell.

Attempt 6: a kicked reset and two holds, kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The flag reaches the reset gate through a 100 fF capacitor, so its rising edge empties the timer
  for about 1 us and a held flag does not. No loop is closed at DC.
- The reset gate is held high while VIN is under two PMOS and one NMOS threshold (1.6 V at fast_hot
  to 2.2 V at slow_cold from the gm/ID tables), and through the weak pull-up while the core mirror
  carries no current.
- The first brown-out run at slow_cold read a peak of 1.3678 V after 2 ms at 1.4 V. A scratch copy
  of that run at tt with more nodes saved showed why: at 1.4 V the bandgap read 1.072 V for want of
  headroom, vref followed it through the bypass to 0.994 V, and on VIN's return VOUT followed vref
  to 1.3057 V. A device on vref now empties it under the same two holds, without the window's kick,
  so VOUT starts again from zero as at power-up.
- With that device, the bgr bench at the crossing slow_low_hot stopped with 'timestep too small' in
  an array npn 6.1 us into the VIN ramp, and ran through in a copy with a 0.1 us step limit, which the
  bench now takes. A device that held the switch open under the holds, so that the emptying device
  would not load vbg, ran that copy at 0.2 us, but stopped every brown-out run at fast_hot in an
  array npn 13 us into the power-up, and some at slow_cold in a start-up sense npn at VIN's return,
  long and narrow or not. Unloaded by the filter capacitor, vbg starts too fast for the simulator,
  so that device is not in the cell.

Shunt offset against the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At rshunt=1e12 the psrr bench's operating point failed at tt, gmin stepping, source stepping and
  the transient fallback alike, and so did the testmode bench's monitor entry at 0.4 V, also with a
  ``.nodeset`` of the timer and the switch gate. With the filter of attempt 3 in a copy of the psrr
  deck the operating point also needed the transient fallback at 1e12. rshunt stays 1e11.
- At 1e11, operating points in copies of the psrr deck read vref 8.2 mV under vbg at tt and
  11.4 mV (1.25%) at slow_cold, which is the edge of a 1% window. The pairs are now unbalanced 3 to 2,
  which puts the window near 3%.
- A dip that leaves vref inside the window but more than 2% from vbg, with VIN above the hold level
  and the bandgap running, is not re-armed, and VOUT then settles with the filter's time constant.
  None of the brown-out bench's dips does so.

Results
~~~~~~~

From the clean-clone CI run of b047f40. Each dip runs at 1.2 V with 1.2 kOhm and 40 pF, VIN at 0,
1.0, 1.4 or 1.8 V for 100 us or 2 ms.

======================================  ==============  ==============  ==============
Figure                                  tt              slow_cold       fast_hot
======================================  ==============  ==============  ==============
recovery to 2% after VIN is back, us    25.2 to 33.2    34.4 to 39.8    0 to 27.5
highest VOUT from the dip's start, V    1.2046          1.2089          1.2077
window at 3 sigma, below, %             2.48            2.32            2.71
window at 3 sigma, above, %             2.42            2.27            2.65
noise, uVrms                            47.29           41.66           54.08
startup, 10 us ramp, us                 32.7            39.3            27.3
release peak, V                         1.3089          1.3114          1.3105
PSRR at 100 kHz, dB                     43.16           43.36           43.19
======================================  ==============  ==============  ==============

- At fast_hot a dip to 1.8 V stays above the hold level, and VOUT holds within 2% through it.
