Overshoot clamp: failures met during design
===========================================

The clamp compares fb with vref and drives a shunt NMOS at VOUT through a PMOS driver and an NMOS
mirror. The figures below come from scratch decks of the bandgap and regulator at tt with 5 pF,
unless a corner is named.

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

Open
----

- When sel falls at 100 uA, fb steps 20% above vref, the clamp switches fully on and VOUT dips to
  about 0.91 V for a few ns before it recovers to 1.0 V. The loop settles normally afterwards.
