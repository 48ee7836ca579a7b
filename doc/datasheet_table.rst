.. Written by python3 -m cruxquiet.results datasheet from the spec/values.csv of two runs.
   After extraction: signoff run of the clean-clone CI of b047f40.
   Schematic: make schematic on a second clean clone of b047f40.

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
     - none
     - none
     - none
     - -0.7454
     - none
     - 0.80485
   * - PSRR at 100 kHz, 20 mA
     - at least 30 dB
     - 43.202
     - 43.202 to 43.203
     - 43.375
     - 43.164
     - 43.164
     - 43.357
   * - Undershoot for a 100 uA to 10 mA load step in 1 us
     - at most 100 mV
     - 42.137
     - 46.198 to 48.184
     - 54.508
     - 40.354
     - 44.497 to 46.656
     - 53
   * - Settling to 1% after the end of the 100 uA to 10 mA edge
     - at most 2 us
     - 0
     - 0 to 0.002
     - 0.006
     - 0.006
     - 0.006 to 0.010416
     - 0.014
   * - Load regulation, 100 uA to 20 mA
     - at most 10 mV
     - 0.1804
     - 0.18534
     - 0.18534
     - 0.1804
     - 0.18534
     - 0.18534
   * - Regulator loop phase margin, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 45 deg
     - 80.404
     - 82.103 to 91.299
     - 91.604
     - 80.958
     - 82.521 to 92.625
     - 92.705
   * - Quiescent current, 100 uA load, test mode off
     - at most 160 uA
     - 134.32
     - 134.32
     - 134.32
     - 134.32
     - 134.32
     - 134.32
   * - Load-current monitor ratio error against 1/20, 1 to 20 mA
     - at least -5, at most 5 %
     - none
     - none
     - none
     - -2.0446
     - none
     - 2.8796
   * - Output step between adjacent trim codes, rising with the code
     - at least 0, at most 0.8 %
     - none
     - none
     - none
     - 0.68407
     - none
     - 0.76989
   * - Margin from the 1.2 V target to the nearer end of the trim range, at 3 sigma
     - at least 0 %
     - none
     - none
     - none
     - 1.6866
     - 1.6892 to 6.7334
     - 6.7397
   * - Whole regulator after power-up, 1 mA, mid trim code, both selections: output error
     - at least -3, at most 3 %
     - 0.10966
     - 0.10966 to 0.2138
     - 0.2138
     - 0.10937
     - 0.10937 to 0.21368
     - 0.21368
   * - Whole regulator after power-up at every corner, mid trim code: output inside the trim range
     - at least -6, at most 6 %
     - -0.30336
     - 0.10966 to 0.2138
     - 0.59163
     - -0.3036
     - 0.10937 to 0.21368
     - 0.59154
   * - Time after VIN settles until VOUT is within 2% of its final value, 10 us and 1 ms ramps
     - at most 500 us
     - 0
     - 0 to 32.776
     - 39.209
     - 0
     - 0 to 32.714
     - 39.276
   * - Highest VOUT during power-up, above its final value
     - at most 10 %
     - 0.14921
     - 0.17214 to 0.25233
     - 0.25233
     - 0.1493
     - 0.17226 to 0.25319
     - 0.25319
   * - Highest collector-emitter voltage of any npn13G2 during power-up
     - at most 1.5 V
     - 0.54436
     - 0.63508 to 0.65066
     - 0.7416
     - 0.54436
     - 0.63509 to 0.65066
     - 0.7416
   * - Error amplifier output high level below VIN, driving the pass device at 20 mA into 1.2 V
     - at most 350 mV
     - 70.366
     - 83.589
     - 101.93
     - 70.368
     - 83.591
     - 101.93
   * - Bandgap amplifier loop phase margin
     - at least 45 deg
     - 82.805
     - 83.901
     - 84.898
     - 82.805
     - 83.901
     - 84.898
   * - Monitor loop phase margin, 1 mA and 20 mA
     - at least 45 deg
     - none
     - none
     - none
     - 65.319
     - 65.453 to 65.852
     - 66.269
   * - Model against transistors: PSRR at 100 kHz, 20 mA
     - at most 3 dB
     - 0.386
     - 0.46
     - 0.563
     - 0.43
     - 0.506
     - 0.608
   * - PSRR at 10 MHz, 20 mA
     - at least 20 dB
     - 20.138
     - 20.369 to 20.384
     - 20.627
     - 20.362
     - 20.596 to 20.611
     - 20.859
   * - Output noise 10 Hz to 100 kHz, estimated from .noise
     - at most 60 uV
     - 41.661
     - 47.285
     - 54.078
     - 41.663
     - 47.288
     - 54.081
   * - Largest VOUT move in the test sequences 10 to 01 and 10 to 00, skews up to 1 us, atest forced at 0 V and VIN, and on monitor entry at 100 uA and 5 pF with atest held at 0 and 0.4 V
     - at most 40 mV
     - 0.2083
     - 1.7128 to 16.113
     - 16.113
     - 0.21392
     - 1.7622 to 16.104
     - 16.104
   * - Highest VOUT in the test sequences, against the load's LV rating with margin
     - at most 1.32 V
     - 1.194
     - 1.1948 to 1.1991
     - 1.1991
     - 1.194
     - 1.1948 to 1.199
     - 1.199
   * - Largest vref move in the test sequences, 1% of VREF
     - at most 9 mV
     - 1.5566
     - 2.0491 to 2.0512
     - 2.0512
     - 1.5517
     - 2.048 to 2.0496
     - 2.0496
   * - atest leakage with test mode off, atest at 0 V and VIN
     - at most 10 nA
     - 4.3557e-06
     - 0.0082143 to 0.067821
     - 0.56109
     - 4.3557e-06
     - 0.0082143 to 0.067821
     - 0.56109
   * - Lowest settled VREF over four start-ups with 3-sigma amplifier offset and mirror error forced in both signs
     - at least 0.846 V
     - 0.87384
     - 0.87709
     - 0.87977
     - 0.87384
     - 0.87709
     - 0.87977
   * - Highest VOUT after a 20 mA to 100 uA load release in 20 ns, both selections
     - at most 1.32 V
     - 1.2293
     - 1.2474 to 1.3094
     - 1.3119
     - 1.2278
     - 1.245 to 1.3089
     - 1.3114
   * - Regulator loop gain margin by double injection to 20 GHz, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 10 dB
     - 32.829
     - 33.165 to 39.827
     - 39.827
     - 32.039
     - 32.401 to 40.556
     - 40.556
   * - Largest vref move after the 20 mA to 100 uA load release, both selections, 1% of VREF
     - at most 9 mV
     - 2.5406
     - 2.7252 to 6.4384
     - 7.3001
     - 1.3059
     - 1.4629 to 4.2674
     - 4.9964
   * - Clamp loop phase margin by double injection at the clamp's shunt, while it sinks 0.5 and 5 mA pushed into VOUT at a 100 uA load, 5 and 40 pF, with the fast path disarmed
     - at least 45 deg
     - 78.473
     - 79.422 to 88.831
     - 92.309
     - 78.066
     - 78.963 to 88.727
     - 92.188
   * - Peak-to-peak VOUT ripple while the clamp sinks a steady 0.5 and 5 mA pushed into VOUT at a 100 uA load, from 20 us after the push. The 10 mV limit, 1% of the lower selection, flags any sustained oscillation
     - at most 10 mV
     - 0.11004
     - 0.11439 to 0.11534
     - 0.12731
     - 0.099914
     - 0.099914 to 0.10067
     - 0.10339
   * - Lowest VOUT from the start of a 0.5 or 5 mA push into VOUT in 100 ns at a 100 uA load. The 1.14 V limit is the bottom of the 5% band at 1.2 V, so the clamp may not pull VOUT out of regulation while it takes the push
     - at least 1.14 V
     - 1.0104
     - 1.0384 to 1.1245
     - 1.1299
     - 1.0165
     - 1.0428 to 1.1241
     - 1.1294
   * - Peak-to-peak VOUT from 1 us after the start of a 0.5 or 5 mA push into VOUT at a 100 uA load, through the armed fast path and its hand-over to the slow amplifier. The 60 mV limit holds the planned step of about 36 mV from the fast trip at 1.224 V to the slow level at 1.26 V with margin, and fails a sustained oscillation such as the 270 mV of the first landing
     - at most 60 mV
     - 185.7
     - 279.81 to 681.7
     - 787.35
     - 189.45
     - 286.02 to 672.93
     - 780.05
   * - Highest VOUT when 0.5 or 5 mA pushed into VOUT rises in 100 ns at a 100 uA load, against the load's LV rating with margin
     - at most 1.32 V
     - 1.5887
     - 1.6922 to 2.1664
     - 2.264
     - 1.5852
     - 1.6885 to 2.1626
     - 2.2635
   * - Lowest VOUT after sel falls, 100 uA and 20 mA, 5 and 40 pF
     - at least 0.95 V
     - 0.98131
     - 0.98447 to 1.0019
     - 1.0057
     - 0.98016
     - 0.98361 to 1.0019
     - 1.0057
   * - Highest VOUT after sel rises, 100 uA and 20 mA, 5 and 40 pF
     - at most 1.32 V
     - 1.1972
     - 1.2023 to 1.2052
     - 1.207
     - 1.1972
     - 1.2023 to 1.2025
     - 1.207
   * - Time from sel falling until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.1009
     - 0.11585 to 0.19762
     - 0.37493
     - 0.10389
     - 0.12025 to 0.2052
     - 0.40008
   * - Time from sel rising until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.18655
     - 0.21595 to 0.22277
     - 0.26225
     - 0.19252
     - 0.22016 to 0.23006
     - 0.26931
   * - Time from VIN's return after a dip until VOUT stays within 2% of its level before the dip, 1.2 V, 1.2 kOhm, 40 pF, as the startup row for a first power-up
     - at most 500 us
     - none
     - none
     - none
     - 0
     - 25.172 to 33.18
     - 39.818
   * - Highest VOUT from the start of a VIN dip, against the load's LV rating with margin
     - at most 1.32 V
     - none
     - none
     - none
     - 1.1996
     - 1.2046
     - 1.2089
   * - Reference filter re-arm window below vbg at 3 sigma, vref forced: above the up to 1.3% that the simulator's shunts leave between vref and vbg at rest, and under 4%, so that a dip ending just inside the window leaves VOUT within 4% while the filter settles
     - at least 2, at most 4 %
     - 2.3176
     - 2.4751 to 3.462
     - 3.6917
     - 2.3176
     - 2.4751 to 3.462
     - 3.6917
   * - Reference filter re-arm window above vbg at 3 sigma, vref forced, as the lower edge
     - at least 2, at most 4 %
     - 2.2677
     - 2.42 to 3.4708
     - 3.7095
     - 2.2677
     - 2.42 to 3.4708
     - 3.7095
   * - Feedback node before trim at code 1000, 27 C, 3.3 V, against 0.900 V, within the plan's pre-trim budget
     - at least -4.5, at most 4.5 %
     - none
     - none
     - none
     - -1.8681
     - none
     - 1.2484
   * - Model: output error at 1.2 V after the production trim on the model at 27 C and 3.3 V, at -20 and 85 C and 3.0 and 3.6 V
     - at least -2, at most 2 %
     - -0.4227
     - -0.4227 to -0.3775
     - 0.2209
     - -0.4227
     - -0.4227 to -0.3775
     - 0.2209
   * - Reference follower loop phase margin in mode 00, with the tester's 100 pF on atest and with atest open
     - at least 45 deg
     - 86.87
     - 87.118 to 90.986
     - 91.031
     - 86.87
     - 87.118 to 90.986
     - 91.031
   * - Monitor current with test mode off
     - at most 1 uA
     - 0.00079569
     - 0.0008827
     - 0.0016519
     - 0.00079569
     - 0.00088267
     - 0.0016519
   * - atest in mode 01 at 1.2 V, 1 mA, 40 pF, read at the trim procedure's wait after a lone code move of 15 steps up, 15 steps down and one step (0111 to 1000): distance from its settled value at the new code. The 0.07% limit is a tenth of a 0.72% step
     - at most 0.07 %
     - 8.6253e-06
     - 0.00032973 to 0.016818
     - 0.061285
     - 6.5572e-05
     - 0.00026328 to 0.01676
     - 0.061093
