Overshoot clamp: failures met during design
===========================================

The clamp has its own 700 kOhm string from VOUT with a fast and a slow tap, so it trips on VOUT
itself in both selections. A fast path compares the fast tap with vref and drives a shunt NMOS
through a PMOS driver and an NMOS mirror. It is a one-shot, disarmed after a while so that a steady
overload is left to a slow two-stage shunt amplifier with Miller compensation, which holds VOUT at
1.26 V. The drains of both shunts and the Miller capacitor form the port shunt, which the regulator
ties to vout. The figures below come from scratch decks of the bandgap and regulator at tt with
5 pF, unless a corner is named. The sections before Selection change describe the first clamp, which
compared fb with vref.

Detector speed
--------------

- A tail-biased comparator with a PMOS mirror load held detect at VIN at rest. detect then had to
  fall about 1 V on 5 uA before the driver conducted, and VOUT still reached 1.46 V.
- We held detect one VSG below VIN at rest and doubled the tail. VOUT fell to 1.36 V, which was still
  too high, because the tail caps the current that can pull detect down.
- We replaced the tail with a flipped follower on vref, so the sense device's current grows with its
  overdrive and no tail limits it. A 5 uA sink on the shunt gate replaced a 20 kOhm bleed resistor,
  which let the driver idle near conduction. VOUT then stayed near 1.30 V.
- A capacitor from VOUT to the shunt gate and a pull-down on the pass gate both made the peak higher.
  Each loads the shunt gate, which slows the driver more than it helps.

Rest margin
-----------

- The sense device's drain sits 2 V above the followers' drains, so its rest current came out
  30% above the design value. With a 4 uA detect load the clamp switched on at rest once its input
  offset reached 12 mV.
- We raised the load to 4.5 uA. The clamp now stays off for offsets up to 16 mV at every corner, at a
  cost of about 10 mV on the peak.

Loop gain at low frequency
--------------------------

- The follower's gain node moves with fb. Through the followers' Cgd it reached vref, which sits
  behind 3.6 MOhm, and the loop gain at 1 kHz rose 3 dB with its phase past -90 degrees. The loop
  bench's post then refused the result.
- A cascode on the follower drains removed the coupling.

Release bench start
-------------------

- The whole macro's DC operating point does not converge at tt (gmin and source stepping fail).
  With the clamp added, the transient operating point that ngspice falls back to stops with a time
  step too small at a bandgap npn13G2, so the bench printed nothing.
- The bench now starts from VIN = 0, ramps the load to 20 mA and releases it at 600 us. A maximum
  step of 100 ns reads 1 mV under a 10 ns step and runs in under a minute.

Selection change
----------------

- Comparing fb with vref made every fall of sel look like a 20% overshoot. The clamp switched fully
  on and VOUT dipped to about 0.91 V at 100 uA.
- The clamp now has its own tap at 21/28 of VOUT, so it trips at 1.224 V in both selections. In the
  selection change bench at tt the lowest VOUT after a fall is 0.963 V, at 40 pF and 100 uA.

Trip level against release peak
-------------------------------

- A fast trip near 1.25 V (tap at 11/15) gave a release peak of 1.35 V at tt. The detector needs about
  8 ns after the crossing before drive conducts, and the pass gate is pulled up through Cgs during the
  edge, so every 10 mV of trip cost more than 10 mV of peak.
- We kept the fast trip at 1.224 V, the level that the first clamp had in the 1.2 V selection, and put
  the slow amplifier's regulation level at 1.26 V. The release peak is 1.315 V at tt.
- A wider shunt did not lower the peak, and a pre-biased drive node did so by a few mV only at an
  idle shunt current of about 10 uA. A pull-down on the pass gate from a copy of the driver lowered
  the peak to 1.30 V but then pulled VOUT down to 1.06 V after the release, so we dropped it.

Cascode saturation
------------------

- xcascode had VDS 0.132 V against VDSAT 0.144 V at fast_hot. follow_gate sat one VGS of the wide
  follower sink above ground, too low for the cascode.
- A narrower follower sink (4 um instead of 10 um) raises follow_gate. xcascode now has at least 56 mV
  over VDSAT at all three corners, and the followers and the sink stay saturated.

Clamp loop while it sinks
-------------------------

- The fast path alone oscillated at about 90 MHz while it sank a steady current, because its gain
  and bandwidth were set for a 20 ns release and not for a loop around the load capacitor.
- A shunt amplifier whose unity-gain frequency is set by gm over its Miller capacitor is independent of
  the load capacitor. With the pass gate held at ground in a scratch deck, its loop gain at 5 mA and
  5 pF reads 54 dB at low frequency and crosses unity near 35 MHz with about 78 degrees of margin.
- With the error amplifier in the deck, the amplifier sits at its lower rail while the clamp sinks, and
  the loop gain opened at the string top read a right-half-plane pole pair near 10 Hz (phase rising
  from 0 to +180 degrees below 30 kHz).
- The pass device is off there (2e-33 A) and the EA's gain from fb to gate is a flat -27 dB, so
  neither the pass device nor the slew boost makes the pole pair. It is a second loop through vref:
  VOUT moves fb, the EA's input pair at its rail moves vref through its capacitances, and the slow
  amplifier's reference input turns that into shunt current of the wrong sign. Fed from an ideal
  copy of vref, the EA no longer moves vref, and the reading at the string top is a clean single pole
  near 600 Hz. Feeding fb from an ideal copy changes nothing.
- That loop does not pass the string top, so it stays closed in the open loop there. Every loop
  through the clamp ends in the shunt drains, so the clamploop bench opens the loop between the port
  shunt and vout. The open loop there is stable and the margins are the clamp loop's own.

Fast path at a small push
-------------------------

- At a push of 0.5 mA the operating point had the fast path regulating VOUT at 1.229 V, with disarm
  at 14 mV and a loop phase margin of -38 degrees at 78 MHz. detect sat only part way down, where
  xdisarm_source gives 1/192 of the driver current, about 0.13 uA, against the 0.5 uA leak.
- xdisarm_sense now copies 1/100 of the shunt current into disarm through a PMOS mirror, capped at
  2 uA by xdisarm_limit. A steady push disarms the fast path within a few us and the slow
  amplifier sinks it. The release peak is unchanged.

Vref kick
---------

- The release kicks vref by up to 10.5 mV at tt in the 1.0 V selection. The kick comes from the EA,
  not from the clamp. With the clamp's vref inputs fed from an ideal copy of vref the kick is still
  10.4 mV, and with the EA's input fed from one it is 0.2 mV.
- In the 1.0 V selection fb rises about 0.27 V above vref before the clamp has pulled VOUT back. The
  EA's tail rises 0.23 V and fold_mirror 1.3 V, and both reach vref through the 320 um input
  device's gate capacitance. In the 1.2 V selection only fold_mirror moves, and the kick is 4.2 mV.
- A local RC on the clamp's reference therefore does not help. 10 pF more on vref cut the kick to
  7.3 mV but lengthened the power-up at slow_cold from 348 to 463 us, so we dropped it. A cancelling
  charge from the driver through 37 fF came too late, because the kick has grown to about 7 mV by
  the time the fast path trips.

One shunt gate
--------------

The review of the drawn core asked for one shunt gate, driven by the fast path and held by the
slow amplifier, resting just under threshold from a replica. We tried three circuits on that plan.
Attempts 1 and 2 were measured with a scratch deck of the regulator with an ideal 0.9 V reference and
the push at 2 us, attempt 3 with signoff. Push figures are for 5 mA in 100 ns at 5 pF unless named.

- Attempt 1. The detector's excess current flowed through a PMOS diode and 40 kOhm, and a copy of
  the diode injected into the gate, so the injected current grew faster than exponentially. A
  source follower from a one-finger replica set the gate's rest level, and Cm was 1 pF. At slow_cold
  VOUT peaked at 1.35 to 1.43 V and fell to 1.03 to 1.11 V. The detector node, 40 kOhm against about
  0.2 pF, took some 8 ns to turn the injector on, and the gate then overshot. Pre-biasing the
  injector nearer conduction lowered the peak to 1.31 V, but the only pull-down on the gate at rest
  was the slow amplifier's, so the armed trip fell to 1.202 to 1.218 V (DC sweep of VOUT) and at
  fast_hot the shunt drew 5 mA at rest.
- Attempt 2. The detector's surplus current at rest now pulled the gate down through a 1:4 mirror,
  and the fast tap's capacitive divider passed 95% of VOUT instead of 75%. The peak was 1.326 V at
  slow_cold, 1.330 V at tt and 1.340 V at fast_hot, the lowest VOUT 1.12 V, and the release peak
  1.321 V at tt. Held armed, the clamp loop had 8.4 degrees at 18 MHz (`signoff sim
  signoff/cruxquiet.toml clamploop --corner slow_cold`, 0.5 mA, 40 pF). The mirror multiplied the
  detector's gm by four, and the fast loop crossed above the shunt's second pole, gm over CL, which
  is near 18 MHz at 0.5 mA and 40 pF.
- Attempt 3 (commit d72cded). Mirror ratio 1, Cm 1.5 pF, a 6 uA detector load and the plain tap
  divider. Held armed, the worst case reads 51.7 degrees (clamploop as above), and at rest the shunt
  draws 1.6 to 6.8 uA with the armed trip at 1.212 to 1.224 V. At slow_cold (`signoff sim signoff/cruxquiet.toml clampsink
  release --corner slow_cold`) the results were:

  ============================ ========= =========
  Figure                        5 pF      40 pF
  ============================ ========= =========
  push_peak_v, 0.5 mA           1.289 V   1.286 V
  push_peak_v, 5 mA             1.384 V   1.364 V
  push_min_v, 5 mA              1.146 V   1.133 V
  push_ripple_mv, 5 mA          40.9      40.9
  release vout_peak_v           1.375 V   1.375 V
  ============================ ========= =========

  The push peak fell from 2.26 V, but the release peak rose from 1.31 V. The gate must rise 0.6 to
  1 V across Cm and its own capacitance, about 1.8 pF, and the injector turns on only after the
  detector node has fallen through its RC, 10 to 20 ns after the edge. The old fast path drove a
  diode-loaded gate with a 1:20 mirror and had no integrating node to charge. A 600 um shunt with
  a matching replica lowered the release peak only to 1.365 V at tt.
- We kept the two-shunt clamp, which meets release_peak, and reverted the circuit. The injector
  needs a drive node of low impedance, which costs detector current, or a boost that acts only far
  above the armed level, so that the armed loop keeps its margin.

Fourth attempt: a shunt amplifier at threshold with a high-passed fast path
---------------------------------------------------------------------------

Design note
~~~~~~~~~~~

- With 5 mA rising in 100 ns the push is 50 uA/ns times t, and into 5 pF its charge lifts VOUT by
  about 5 mV times t² (t in ns). To stay within 120 mV of 1.2 V the sink must carry the push within
  about 5 ns of the ramp's start, and within 14 ns at 40 pF.
- The two-shunt clamp misses this by gate charge rather than by detector speed. At the hand-over the
  slow shunt's gate sits at 0.16 V and must climb about 0.9 V across its Miller capacitor (W-1).
- A shunt whose gate rests at threshold and is driven class-AB by the detector alone is one loop
  around CL. It crosses unity at G/CL, G being its transconductance from VOUT. With an integrator
  for the level and its zero at ωz, a current ramp k leaves an error of k/(G·ωz). The follower's
  own loop rings near 200 MHz, so the crossing must stay under about 100 MHz at 5 pF, and ωz under
  half the crossing at 0.5 mA and 40 pF. That gives an error near 1 V for the 5 mA ramp.
- A two-stage shunt amplifier with its Miller capacitor Cm from VOUT to the shunt gate behaves
  differently. Above its unity-gain frequency ωu the gate follows VOUT through Cm, so the shunt is
  a diode from VOUT with no loop delay, and below ωu the amplifier integrates. VOUT sees
  sCL + gm2 + gm2·ωu/s, and the ramp error is k/(gm2·ωu). With gm2 near 25 mS at 5 mA and
  ωu = 2π·5 MHz it is about 40 mV. The second pole gm2/CL is lowest at 0.5 mA and 40 pF (near
  20 MHz), which bounds ωu whatever CL is.
- The amplifier's gate must rest near threshold from a replica, so that the diode conducts from the
  first mV and the gate has only about 0.3 V to climb. Its level stays at 1.26 V (tap at 20/28),
  because an integrator whose level lies within the amplifier's offset of 1.2 V winds up at rest.
- A diode from a rest current of tens of uA is far too weak for a 20 mA release in 20 ns, so a fast
  path stays for releases. Its tap follows VOUT through the capacitive divider of 3/4 and rests at
  vref through a resistor. It trips on any rise of about 24 mV, at 1.224 V from rest, and lets go
  once VOUT holds still. Nothing disarms it and nothing hands over.

===============================  ============  ===================  ===========  =============  ============
Circuit                          Sink delay    Gate charge          Quiescent    Rest margin    Release peak
===============================  ============  ===================  ===========  =============  ============
Two shunts, one-shot (landed)    about 8 ns    0.9 V at hand-over   about 30 uA  24 and 60 mV   1.312 V
One gate, injector (attempt 3)   10 to 20 ns   0.6 to 1 V           about 35 uA  12 to 24 mV    1.375 V
Class-AB from the detector       loop-bound    small                low          24 mV          not built
Shunt amplifier at threshold     none (Cm)     about 0.3 V          its rest     60 mV          fast path
===============================  ============  ===================  ===========  =============  ============

The note favours the last row. The release peaks are signoff figures at slow_cold and 40 pF.

Tries
~~~~~

Tries 1 to 5 ran in a scratch deck of the regulator with an ideal 0.9 V reference and 5 uA bias,
VIN at the corner's vdd and the push at 2 us. It is not in the repository. Figures are at tt unless
a corner is named.

- Try 1, class-AB from the detector. A 10 kOhm and 5 pF zero on detect replaced the one-shot and
  the slow amplifier. The loop read 45.9 degrees at 6.0 MHz (0.5 mA, 40 pF) and 58.8 degrees at
  69 MHz with 5.4 dB of gain margin (5 mA, 5 pF), and the 5 mA push at 5 pF peaked at 1.845 V and
  rang for 100 ns, as the note predicts.
- Try 2, the shunt amplifier alone. A 12 uA tail, Cm 1.9 pF, a 400 um shunt, and a source
  follower from a replica under the gate. The 5 mA push at 5 pF peaked at 1.372 V, the 0.5 mA push
  at 40 pF at 1.269 V, VOUT never fell below 1.200 V, and the loop read 74.7 to 86.4 degrees. The
  release peaked at 1.383 V at 40 pF.
- Try 3, the old fast path on the amplifier's tap, so that it trips near 1.285 V. The release read
  1.381 V and the push 1.344 V.
- Try 4, the fast path on the high-passed tap. The release fell to 1.297 V, but a 5 mA push at 5 pF
  left the fast path holding VOUT in a limit cycle near 125 MHz, 222 mV peak to peak around
  1.203 V. A 30 kOhm high-pass, a fast shunt of half the width and a 6 uA detect load kept it.
- Try 5, the fast driver capped by a PMOS current source. At 100 uA the 5 mA push peaked at
  1.300 V with VOUT down to 1.158 V, and the release read 1.319 V. At 200 uA the release read
  1.299 V but the push 1.330 V with VOUT down to 1.145 V. With a kit resistor of 220 kOhm and the
  cap at 130 uA, slow_cold read a push peak of 1.314 V and a release peak of 1.305 V. We built this
  as commit 268a17e.

On 268a17e (``signoff sim signoff/cruxquiet.toml BENCH --corner tt,slow_cold,fast_hot -j 2``,
benches clampsink, release and clamploop, and iq at tt):

========================  ============  ======  ========================
Row                       Worst figure  Limit   Where
========================  ============  ======  ========================
clampsink_peak            1.3200 V      1.32 V  fast_hot, 5 mA, 5 pF
clampsink_dip             1.1552 V      1.14 V  fast_hot, 5 mA, 5 pF
clampsink_armed_ripple    0.58 mV       60 mV   fast_hot, 0.5 mA
clampsink_ripple          0.16 mV       10 mV   fast_hot
release_peak              1.3165 V      1.32 V  slow_cold, 5 pF
release_vref_kick         2.46 mV       9 mV    fast_hot, 40 pF
clamp_phase_margin        72.9 deg      45 deg  fast_hot, 0.5 mA, 40 pF
clamp_armed_phase_margin  none          45 deg  every run
quiescent                 254.8 uA      160 uA  tt
========================  ============  ======  ========================

- With the fast tap tied to the string (armed = 1) clamploop printed no figure: the operating point
  left VOUT outside the bench's window around 1.23 V, or at fast_hot and 0.5 mA did not converge.
  In the scratch deck try 5 read -12.0 degrees at 68 MHz in that state (0.5 mA, 5 pF), with the fast
  path regulating alone, and 110 degrees at 5 mA, where its cap leaves the push to the amplifier.
- The push peak misses by 0.03 mV at one point and every other push row is met. The fast path
  rings for the first 100 ns of a 5 mA push at 5 pF before its cap stops it.
- The quiescent current rose by 121 uA. At rest the amplifier steers only part of its tail, so
  the floor follower carries 3.6 uA against a design of 12 uA and holds the gate 60 mV above the
  replica's level, where the shunt draws 109 uA (operating point of the scratch deck).
- Try 6 (commit fe46bdd) cut the shunt's rest to about 12 uA (wider replica, narrower follower)
  and the tail to 8 uA. The quiescent current read 157.7 uA (iq, tt). clampsink then showed that
  the rest current is what damps the fast path: at 0.5 mA and 40 pF the ripple from 1 us read 120
  to 144 mV, the three runs at 0.5 mA and 5 pF printed nothing (the scratch deck at fast_hot shows
  a limit cycle near 55 MHz, 175 mV peak to peak around 1.202 V, with the fast driver held half on),
  and the 5 mA pushes peaked at 1.334 to 1.361 V with VOUT down to 1.083 V. We stopped that run
  after nine of its twelve runs.
- On try 6 none of these stopped the limit cycle at 0.5 mA and 5 pF (scratch deck, fast_hot): an
  RC snubber of 200 or 400 Ohm and 10 pF at the shunt, a fast shunt of 1:10 with the cap doubled,
  a 6 uA detect load, 20 or 40 kOhm from drive to ground, and a 20 kOhm high-pass (which also
  raised the release peak to 1.329 V). A copy of the fast driver's current injected into the
  shunt gate made the 5 mA push oscillate as well.
- We restored the two-shunt clamp so that no met row regresses. The fourth attempt stays in the
  branch history. It needs either a fast path that is stable in its linear range at a 0.5 mA push
  with the shunt's rest current near 12 uA (W-2), or about 100 uA more quiescent current than the
  160 uA row leaves, which is a question for the specification.

Open
----

- On the schematic the vref kick of the 1.0 V selection misses its 9 mV at all three corners. With the
  extracted EA and pass array it reads 8.26 mV at fast_hot and meets the row (CI run of 7a69be6), so
  the margin is thin. A lasting fix belongs to the EA (limit the swing of its tail and fold_mirror at
  the rail) or to the reference filter.
- A push into VOUT peaks at 1.6 to 2.3 V against 1.32 V at every corner, and with a 10 us rise at tt
  as well as with 100 ns. The fourth attempt above reached 1.3200 V at worst but drew 254.8 uA at
  rest, and is not in the macro.
- With the fast path held armed, the two-shunt clamp's loop reads -77 to -15 degrees, or has no
  phase crossing above unity gain to read, and VOUT swings 186 to 781 mV while armed and dips to
  1.018 V (`signoff sim signoff/cruxquiet.toml clampsink clamploop --corner tt,slow_cold,fast_hot`). The fast path trips first, at 1.224 V, and oscillates in its linear range
  until the shunt current disarms it. At 0.5 mA the peak comes as the path disarms: the slow
  amplifier sinks only above 1.26 V, so nothing sinks the push for a moment, and 0.4 mA charges 5 pF
  at 80 V/us, far faster than the slow loop, which crosses unity near 3 MHz, can follow.
- A tenfold disarm capacitor, which lets the fast path fade over microseconds, did not help. At 5 mA
  the oscillation itself then swung from 1.08 V to 1.88 V while the path was still armed.
- The fast path needs a stable linear range, or the slow amplifier has to take a slow push below the
  fast trip, which leaves too little room above the regulated output in the 1.2 V selection. The
  fourth attempt found a third way, a shunt amplifier whose rest current damps the fast path, and
  its cost in quiescent current.
