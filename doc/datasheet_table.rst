.. Written by python3 -m cruxquiet.results datasheet from the spec/values.csv of two runs.
   After extraction: signoff run signoff/cruxquiet.toml of .ci/run on a clean clone of 7a69be6.
   Schematic: make schematic on the same clone.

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
     - -0.49814
     - none
     - 0.73978
     - -0.60952
     - none
     - 0.7834
   * - PSRR at 100 kHz, 20 mA
     - at least 30 dB
     - 43.173
     - 43.201
     - 43.417
     - 43.148
     - 43.191
     - 43.423
   * - Undershoot for a 100 uA to 10 mA load step in 1 us
     - at most 100 mV
     - 41.196
     - 45.153 to 47.532
     - 53.738
     - 39.613
     - 43.582 to 46.08
     - 52.225
   * - Settling to 1% after the end of the 100 uA to 10 mA edge
     - at most 2 us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Load regulation, 100 uA to 20 mA
     - at most 10 mV
     - 0.064949
     - 0.070728
     - 0.070728
     - 0.064947
     - 0.070727
     - 0.070727
   * - Regulator loop phase margin, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 45 deg
     - 76.92
     - 78.735 to 90.054
     - 90.18
     - 77.557
     - 79.223 to 91.239
     - 91.239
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
     - -1.6715
     - none
     - 2.336
     - -2.1237
     - none
     - 2.1077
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
     - 6.4383
     - 2.3411
     - 2.6285 to 6.3244
     - 6.5727
   * - Whole regulator after power-up, 1 mA, mid trim code, both selections: output error
     - at least -3, at most 3 %
     - 0.30075
     - 0.30075 to 0.34728
     - 0.34728
     - 0.27562
     - 0.27562 to 0.32143
     - 0.32143
   * - Whole regulator after power-up at every corner, mid trim code: output inside the trim range
     - at least -6, at most 6 %
     - -0.075334
     - 0.30075 to 0.34728
     - 0.69422
     - -0.098466
     - 0.27562 to 0.32143
     - 0.6659
   * - Time after VIN settles until VOUT is within 2% of its final value, 10 us and 1 ms ramps
     - at most 500 us
     - 0
     - 0 to 294.63
     - 348.31
     - 0
     - 0 to 294.78
     - 348.53
   * - Highest VOUT during power-up, above its final value
     - at most 10 %
     - 0.0037392
     - 0.0090269 to 0.045369
     - 1.0797
     - 0.0036716
     - 0.0088496 to 0.044344
     - 1.0503
   * - Highest collector-emitter voltage of any npn13G2 during power-up
     - at most 1.5 V
     - 0.54443
     - 0.63521 to 0.65066
     - 0.7416
     - 0.54443
     - 0.63523 to 0.65066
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
     - 65.315
     - 65.451 to 65.866
     - 66.284
     - 65.313
     - 65.45 to 65.852
     - 66.27
   * - PSRR at 10 MHz, 20 mA
     - at least 20 dB
     - 17.824
     - 17.928 to 17.953
     - 18.085
     - 18.17
     - 18.279 to 18.303
     - 18.44
   * - Output noise 10 Hz to 100 kHz, estimated from .noise
     - at most 60 uV
     - 70.226
     - 74.59
     - 80.393
     - 70.218
     - 74.586
     - 80.394
   * - Highest VOUT after a 20 mA to 100 uA load release in 20 ns, both selections
     - at most 1.32 V
     - 1.2449
     - 1.2658 to 1.3145
     - 1.3169
     - 1.2423
     - 1.2613 to 1.3131
     - 1.3153
   * - Regulator loop gain margin by double injection to 20 GHz, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 10 dB
     - 30.544
     - 30.719 to 37.709
     - 37.709
     - 29.846
     - 30.009 to 38.592
     - 38.592
   * - Largest vref move after the 20 mA to 100 uA load release, both selections, 1% of VREF
     - at most 9 mV
     - 4.1961
     - 4.4462 to 10.627
     - 11.97
     - 2.2148
     - 2.4228 to 7.1351
     - 8.2588
   * - Clamp loop phase margin by double injection at the clamp's shunt, while it sinks 0.5 and 5 mA pushed into VOUT at a 100 uA load, 5 and 40 pF
     - at least 45 deg
     - 78.334
     - 78.966 to 88.491
     - 91.873
     - 77.908
     - 78.499 to 88.402
     - 91.791
   * - Peak-to-peak VOUT ripple while the clamp sinks a steady 0.5 and 5 mA pushed into VOUT at a 100 uA load, from 20 us after the push. The 10 mV limit, 1% of the lower selection, flags any sustained oscillation
     - at most 10 mV
     - 0.39099
     - 0.82833 to 0.84633
     - 1.0701
     - 0.022432
     - 0.34791 to 0.35875
     - 0.54612
   * - Highest VOUT when 0.5 or 5 mA pushed into VOUT rises in 100 ns at a 100 uA load, against the load's LV rating with margin
     - at most 1.32 V
     - 1.5932
     - 1.6931 to 2.1653
     - 2.2591
     - 1.5887
     - 1.6877 to 2.162
     - 2.2602
   * - Lowest VOUT after sel falls, 100 uA and 20 mA, 5 and 40 pF
     - at least 0.95 V
     - 0.95333
     - 0.96501 to 1.0029
     - 1.0054
     - 0.95351
     - 0.96503 to 1.0027
     - 1.0051
   * - Highest VOUT after sel rises, 100 uA and 20 mA, 5 and 40 pF
     - at most 1.32 V
     - 1.1992
     - 1.204 to 1.2084
     - 1.2086
     - 1.199
     - 1.2036 to 1.2068
     - 1.2073
   * - Time from sel falling until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.073871
     - 0.087562 to 0.30568
     - 0.35718
     - 0.076424
     - 0.088358 to 0.2962
     - 0.33078
   * - Time from sel rising until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.14507
     - 0.16362 to 0.17496
     - 0.19935
     - 0.14949
     - 0.16812 to 0.17763
     - 0.30076
   * - Feedback node before trim at code 1000, 27 C, 3.3 V, against 0.900 V, within the plan's pre-trim budget
     - at least -4.5, at most 4.5 %
     - -1.4359
     - none
     - 2.1984
     - -1.6074
     - none
     - 2.3653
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
     - 0.47598
     - 3.8754 to 16.158
     - 16.158
     - 0.46175
     - 3.6606 to 16.151
     - 16.151
   * - Highest VOUT in the test sequences, against the load's LV rating with margin
     - at most 1.32 V
     - 1.2011
     - 1.2055 to 1.2089
     - 1.2122
     - 1.2009
     - 1.2052 to 1.2088
     - 1.2116
   * - Largest vref move in the test sequences, 1% of VREF
     - at most 9 mV
     - 2.4927
     - 3.2719 to 3.2776
     - 3.2776
     - 2.502
     - 3.2843 to 3.2888
     - 3.2888
   * - atest leakage with test mode off, atest at 0 V and VIN
     - at most 10 nA
     - 4.378e-06
     - 0.0082152 to 0.067821
     - 0.56121
     - 4.3775e-06
     - 0.0082152 to 0.06782
     - 0.5612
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
     - 0.00079932
     - 0.00088549
     - 0.0016538
     - 0.00079917
     - 0.00088549
     - 0.001654
