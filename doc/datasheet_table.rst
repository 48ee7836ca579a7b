.. Written by python3 -m cruxquiet.results datasheet from the spec/values.csv of two runs.
   After extraction: signoff run signoff/cruxquiet.toml by .ci/run on a clean clone of 030a82e.
   Schematic: make schematic on a clean clone of 030a82e.

.. list-table::
   :header-rows: 1
   :widths: 36 12 9 9 9 9 9 9

   * - Row
     - Limit
     - Schematic min
     - typ
     - max
     - Extracted min
     - typ
     - max
   * - Output error at 1.2 V, 1 mA, after trim at 27 C, over -20..85 C and 3.0..3.6 V
     - at least -2, at most 2 %
     - -0.52096
     - none
     - 0.72667
     - -0.56898
     - none
     - 0.78976
   * - PSRR at 100 kHz, 20 mA
     - at least 30 dB
     - 43.026
     - 43.033
     - 43.225
     - 43.003
     - 43.025
     - 43.233
   * - Undershoot for a 100 uA to 10 mA load step in 1 us
     - at most 100 mV
     - 42.184
     - 46.247 to 48.229
     - 54.571
     - 40.411
     - 44.474 to 46.669
     - 53.039
   * - Settling to 1% after the end of the 100 uA to 10 mA edge
     - at most 2 us
     - 0
     - 0
     - 0.006
     - 0.006
     - 0.006 to 0.010172
     - 0.014
   * - Load regulation, 100 uA to 20 mA
     - at most 10 mV
     - 0.064967
     - 0.070745
     - 0.070745
     - 0.064967
     - 0.070745
     - 0.070745
   * - Regulator loop phase margin, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 45 deg
     - 80.464
     - 82.153 to 91.194
     - 91.535
     - 80.989
     - 82.547 to 92.535
     - 92.644
   * - Quiescent current, 100 uA load, test mode off
     - at most 160 uA
     - 133.42
     - 133.42
     - 133.42
     - 133.42
     - 133.42
     - 133.42
   * - Load-current monitor ratio error against 1/20, 1 to 20 mA
     - at least -5, at most 5 %
     - none
     - none
     - none
     - -1.9975
     - none
     - 2.5859
   * - Output step between adjacent trim codes, rising with the code
     - at least 0, at most 0.8 %
     - 0.6826
     - none
     - 0.77076
     - 0.68453
     - none
     - 0.76995
   * - Margin from the 1.2 V target to the nearer end of the trim range, at 3 sigma
     - at least 0 %
     - 2.5808
     - 2.9283 to 6.1084
     - 6.4382
     - 2.3411
     - 2.6286 to 6.3244
     - 6.5727
   * - Whole regulator after power-up, 1 mA, mid trim code, both selections: output error
     - at least -3, at most 3 %
     - 0.30094
     - 0.30094 to 0.34727
     - 0.34727
     - 0.27561
     - 0.27561 to 0.3214
     - 0.3214
   * - Whole regulator after power-up at every corner, mid trim code: output inside the trim range
     - at least -6, at most 6 %
     - -0.0753
     - 0.30094 to 0.34727
     - 0.6942
     - -0.098444
     - 0.27561 to 0.3214
     - 0.66592
   * - Time after VIN settles until VOUT is within 2% of its final value, 10 us and 1 ms ramps
     - at most 500 us
     - 0
     - 0 to 294.96
     - 348.4
     - 0
     - 0 to 294.72
     - 348.44
   * - Highest VOUT during power-up, above its final value
     - at most 10 %
     - 0.0036913
     - 0.0088138 to 0.045371
     - 1.0796
     - 0.0036347
     - 0.0088375 to 0.044354
     - 1.0504
   * - Highest collector-emitter voltage of any npn13G2 during power-up
     - at most 1.5 V
     - 0.54443
     - 0.63524 to 0.65066
     - 0.7416
     - 0.54443
     - 0.63525 to 0.65066
     - 0.7416
   * - Error amplifier output high level below VIN, driving the pass device at 20 mA into 1.2 V
     - at most 350 mV
     - 70.154
     - 83.589
     - 101.85
     - 70.547
     - 83.951
     - 102.18
   * - Bandgap amplifier loop phase margin
     - at least 45 deg
     - 82.667
     - 83.786
     - 84.808
     - 82.667
     - 83.786
     - 84.808
   * - Monitor loop phase margin, 1 mA and 20 mA
     - at least 45 deg
     - 65.319
     - 65.454 to 65.867
     - 66.285
     - 65.317
     - 65.452 to 65.853
     - 66.27
   * - Model against transistors: PSRR at 100 kHz, 20 mA
     - at most 3 dB
     - 0.395
     - 0.46
     - 0.559
     - 0.456
     - 0.523
     - 0.62
   * - PSRR at 10 MHz, 20 mA
     - at least 20 dB
     - 20.126
     - 20.349 to 20.364
     - 20.6
     - 20.35
     - 20.578 to 20.593
     - 20.834
   * - Output noise 10 Hz to 100 kHz, estimated from .noise
     - at most 60 uV
     - 70.225
     - 74.589
     - 80.392
     - 70.217
     - 74.585
     - 80.393
   * - Highest VOUT after a 20 mA to 100 uA load release in 20 ns, both selections
     - at most 1.32 V
     - 1.2287
     - 1.2484 to 1.3112
     - 1.3136
     - 1.2271
     - 1.2458 to 1.3101
     - 1.3123
   * - Regulator loop gain margin by double injection to 20 GHz, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 10 dB
     - 32.938
     - 33.248 to 40.279
     - 40.279
     - 32.089
     - 32.441 to 41.127
     - 41.127
   * - Largest vref move after the 20 mA to 100 uA load release, both selections, 1% of VREF
     - at most 9 mV
     - 4.1392
     - 4.3777 to 10.194
     - 11.614
     - 2.1837
     - 2.3732 to 6.789
     - 7.9522
   * - Clamp loop phase margin by double injection at the clamp's shunt, while it sinks 0.5 and 5 mA pushed into VOUT at a 100 uA load, 5 and 40 pF
     - at least 45 deg
     - 78.328
     - 78.956 to 88.49
     - 91.87
     - 77.9
     - 78.488 to 88.399
     - 91.787
   * - Peak-to-peak VOUT ripple while the clamp sinks a steady 0.5 and 5 mA pushed into VOUT at a 100 uA load, from 20 us after the push. The 10 mV limit, 1% of the lower selection, flags any sustained oscillation
     - at most 10 mV
     - 0.39087
     - 0.82931 to 0.84656
     - 1.0683
     - 0.022457
     - 0.34823 to 0.35864
     - 0.54574
   * - Highest VOUT when 0.5 or 5 mA pushed into VOUT rises in 100 ns at a 100 uA load, against the load's LV rating with margin
     - at most 1.32 V
     - 1.5947
     - 1.6959 to 2.1677
     - 2.2626
     - 1.5897
     - 1.6894 to 2.1609
     - 2.2587
   * - Lowest VOUT after sel falls, 100 uA and 20 mA, 5 and 40 pF
     - at least 0.95 V
     - 0.98174
     - 0.98609 to 1.0029
     - 1.0054
     - 0.98005
     - 0.98467 to 1.0027
     - 1.0051
   * - Highest VOUT after sel rises, 100 uA and 20 mA, 5 and 40 pF
     - at most 1.32 V
     - 1.1993
     - 1.204 to 1.2066
     - 1.2076
     - 1.199
     - 1.2036 to 1.2037
     - 1.2073
   * - Time from sel falling until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.10343
     - 0.11933 to 0.19946
     - 0.34439
     - 0.10427
     - 0.1178 to 0.2052
     - 0.39266
   * - Time from sel rising until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.18697
     - 0.21612 to 0.2265
     - 0.26379
     - 0.19249
     - 0.22184 to 0.23184
     - 0.26907
   * - Feedback node before trim at code 1000, 27 C, 3.3 V, against 0.900 V, within the plan's pre-trim budget
     - at least -4.5, at most 4.5 %
     - -1.4358
     - none
     - 2.1984
     - -1.6074
     - none
     - 2.3652
   * - Lowest settled VREF over four start-ups with 3-sigma amplifier offset and mirror error forced in both signs
     - at least 0.846 V
     - 0.8751
     - 0.87817
     - 0.88055
     - 0.8751
     - 0.87817
     - 0.88055
   * - Largest VOUT move in the test sequences 10 to 01 and 10 to 00, skews up to 1 us, atest forced at 0 V and VIN, and on monitor entry at 100 uA and 5 pF with atest held at 0 and 0.4 V
     - at most 40 mV
     - 0.46718
     - 3.7027 to 16.158
     - 16.158
     - 0.45355
     - 3.4853 to 16.151
     - 16.151
   * - Highest VOUT in the test sequences, against the load's LV rating with margin
     - at most 1.32 V
     - 1.2009
     - 1.2053 to 1.2084
     - 1.2118
     - 1.2007
     - 1.2051 to 1.2082
     - 1.2113
   * - Largest vref move in the test sequences, 1% of VREF
     - at most 9 mV
     - 2.4884
     - 3.267 to 3.2723
     - 3.2723
     - 2.4993
     - 3.2813 to 3.2855
     - 3.2855
   * - atest leakage with test mode off, atest at 0 V and VIN
     - at most 10 nA
     - 4.378e-06
     - 0.0082152 to 0.06782
     - 0.56121
     - 4.3775e-06
     - 0.0082152 to 0.06782
     - 0.5612
   * - Model: output error at 1.2 V after the production trim on the model at 27 C and 3.3 V, at -20 and 85 C and 3.0 and 3.6 V
     - at least -2, at most 2 %
     - -0.4231
     - -0.4231 to -0.378
     - 0.2204
     - -0.4231
     - -0.4231 to -0.378
     - 0.2204
   * - Reference follower loop phase margin in mode 00, with the tester's 100 pF on atest and with atest open
     - at least 45 deg
     - 86.871
     - 87.119 to 90.983
     - 91.032
     - 86.871
     - 87.119 to 90.983
     - 91.032
   * - Monitor current with test mode off
     - at most 1 uA
     - 0.00079919
     - 0.00088543
     - 0.0016539
     - 0.00079906
     - 0.00088552
     - 0.0016539
