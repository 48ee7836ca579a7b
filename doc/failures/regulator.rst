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
