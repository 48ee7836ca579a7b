Bandgap design failures
=======================

- The first loop run of ``bgrloop`` had no capacitor at the amplifier output, and the loop gain read by the
  series source never fell below unity up to 1 GHz. With the source in the loop the amplifier output
  sees none of the mirror gate capacitance, so the reading above the dominant pole is the ratio of the
  gate capacitance to the output capacitance. We added a 5 pF capacitor from the amplifier output to VIN.
- With that capacitor the series source alone read 133 degrees at 0.77 MHz, while a double injection
  (Middlebrook) gave 84 degrees at 0.32 MHz. The mirror gates hold about 4 pF, which is not small
  against the 5 pF, so voltage injection alone is far from exact at this break. The bench now runs a
  voltage and a current injection at the same break and combines them.
- ``v(xbgr.xcore.nb)`` did not resolve when nb was a port of bgr_core, because ngspice names a port net
  after the net in the parent. The bgr level names its amplifier input nets ``xcore.na`` and
  ``xcore.nb``, so the flattened names are the ones that the benches probe.
- The first trim steps were 0.746% for the LSB and 0.678% for the 0111 to 1000 carry. Each rppd
  instance adds about 35 Ohm of heads, which is 3% of the LSB segment and under 0.4% of the MSB. We
  fitted R = 129.22 Ohm/um times l plus 35 Ohm at w = 2 um and set every segment length from it. The
  steps are now 0.718% to 0.721% at tt.
- The amplifier's top PMOS mirror devices had 0.28 V across them and sat in triode. We lengthened the
  PMOS cascode bias diode from 4 um to 8 um, which leaves 0.44 V at tt and 0.39 V at slow_cold.
- In ngspice control blocks ``<`` and ``>`` are taken as redirections, and a vector made after ``op``
  is gone once ``ac`` opens a new plot. The alive check uses ``lt`` and ``gt`` and reads ``op1.alive``.
