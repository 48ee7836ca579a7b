.. Written by python3 -m cruxquiet.results datasheet from the spec/values.csv of two runs.
   After extraction: signoff run of .ci/run on a clean clone of eddd523.
   Schematic: make schematic on a second clean clone of eddd523.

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
     - -0.78803
     - none
     - 0.83371
     - -0.65962
     - none
     - 0.91797
   * - PSRR at 100 kHz, 20 mA
     - at least 30 dB
     - 43.319
     - 43.319
     - 43.48
     - 43.28
     - 43.28 to 43.281
     - 43.462
   * - Undershoot for a 100 uA to 10 mA load step in 1 us
     - at most 100 mV
     - 42.137
     - 46.198 to 48.183
     - 54.505
     - 40.354
     - 44.497 to 46.656
     - 52.998
   * - Settling to 1% after the end of the 100 uA to 10 mA edge
     - at most 2 us
     - 0
     - 0
     - 0.006
     - 0.006
     - 0.006
     - 0.014
   * - Load regulation, 100 uA to 20 mA
     - at most 10 mV
     - 0.18047
     - 0.18534
     - 0.18534
     - 0.18047
     - 0.18534
     - 0.18534
   * - Regulator loop phase margin, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 45 deg
     - 80.391
     - 82.095 to 91.177
     - 91.518
     - 80.945
     - 82.512 to 92.531
     - 92.638
   * - Quiescent current, 100 uA load, test mode off
     - at most 160 uA
     - 133.47
     - 133.47
     - 133.47
     - 133.47
     - 133.47
     - 133.47
   * - Load-current monitor ratio error against 1/20, 1 to 20 mA
     - at least -5, at most 5 %
     - -2.145
     - none
     - 2.4477
     - -2.632
     - none
     - 1.9636
   * - Output step between adjacent trim codes, rising with the code
     - at least 0, at most 0.8 %
     - 0.68344
     - none
     - 0.77063
     - 0.68529
     - none
     - 0.7714
   * - Margin from the 1.2 V target to the nearer end of the trim range, at 3 sigma
     - at least 0 %
     - 1.4245
     - 1.541 to 6.9515
     - 7.0126
     - 1.585
     - 1.6829 to 6.7818
     - 6.8285
   * - Whole regulator after power-up, 1 mA, mid trim code, both selections: output error
     - at least -3, at most 3 %
     - 0.14394
     - 0.14394 to 0.23358
     - 0.23358
     - 0.14367
     - 0.14367 to 0.23347
     - 0.23347
   * - Whole regulator after power-up at every corner, mid trim code: output inside the trim range
     - at least -6, at most 6 %
     - -0.26301
     - 0.14394 to 0.23358
     - 0.60891
     - -0.26327
     - 0.14367 to 0.23347
     - 0.6088
   * - Time after VIN settles until VOUT is within 2% of its final value, 10 us and 1 ms ramps
     - at most 500 us
     - 0
     - 0 to 32.659
     - 39.037
     - 0
     - 0 to 32.663
     - 39.036
   * - Highest VOUT during power-up, above its final value
     - at most 10 %
     - 0.13243
     - 0.1526 to 0.21554
     - 0.21554
     - 0.13254
     - 0.1527 to 0.21707
     - 0.21707
   * - Highest collector-emitter voltage of any npn13G2 during power-up
     - at most 1.5 V
     - 0.54436
     - 0.6351 to 0.65065
     - 0.74161
     - 0.54436
     - 0.6351 to 0.65065
     - 0.74161
   * - Error amplifier output high level below VIN, driving the pass device at 20 mA into 1.2 V
     - at most 350 mV
     - 70.556
     - 84.009
     - 101.64
     - 70.558
     - 84.011
     - 101.64
   * - Bandgap amplifier loop phase margin
     - at least 45 deg
     - 82.782
     - 83.881
     - 84.882
     - 82.782
     - 83.881
     - 84.882
   * - Monitor loop phase margin, 1 mA and 20 mA
     - at least 45 deg
     - 65.321
     - 65.455 to 65.867
     - 66.284
     - 65.319
     - 65.453 to 65.852
     - 66.269
   * - Model against transistors: PSRR at 100 kHz, 20 mA
     - at most 3 dB
     - 0.525
     - 0.578
     - 0.669
     - 0.568
     - 0.624
     - 0.714
   * - PSRR at 10 MHz, 20 mA
     - at least 20 dB
     - 20.135
     - 20.364 to 20.38
     - 20.622
     - 20.358
     - 20.592 to 20.607
     - 20.855
   * - Output noise 10 Hz to 100 kHz, estimated from .noise
     - at most 60 uV
     - 41.787
     - 47.409
     - 54.193
     - 41.79
     - 47.413
     - 54.197
   * - Highest VOUT after a 20 mA to 100 uA load release in 20 ns, both selections
     - at most 1.32 V
     - 1.2294
     - 1.2476 to 1.3097
     - 1.3121
     - 1.2279
     - 1.2452 to 1.3091
     - 1.3116
   * - Regulator loop gain margin by double injection to 20 GHz, 100 uA and 20 mA, 5 and 40 pF, both output selections
     - at least 10 dB
     - 32.836
     - 33.166 to 40.19
     - 40.19
     - 32.036
     - 32.397 to 41.029
     - 41.029
   * - Largest vref move after the 20 mA to 100 uA load release, both selections, 1% of VREF
     - at most 9 mV
     - 2.5599
     - 2.7475 to 6.4872
     - 7.362
     - 1.317
     - 1.4759 to 4.3006
     - 5.0394
   * - Clamp loop phase margin by double injection at the clamp's shunt, while it sinks 0.5 and 5 mA pushed into VOUT at a 100 uA load, 5 and 40 pF, with the fast path disarmed
     - at least 45 deg
     - 78.425
     - 79.322 to 88.772
     - 92.238
     - 78.018
     - 78.862 to 88.668
     - 92.118
   * - Peak-to-peak VOUT ripple while the clamp sinks a steady 0.5 and 5 mA pushed into VOUT at a 100 uA load, from 20 us after the push. The 10 mV limit, 1% of the lower selection, flags any sustained oscillation
     - at most 10 mV
     - 0.097724
     - 0.10198 to 0.10302
     - 0.11435
     - 0.087223
     - 0.087223 to 0.087948
     - 0.090014
   * - Lowest VOUT from the start of a 0.5 or 5 mA push into VOUT in 100 ns at a 100 uA load. The 1.14 V limit is the bottom of the 5% band at 1.2 V, so the clamp may not pull VOUT out of regulation while it takes the push
     - at least 1.14 V
     - 1.0108
     - 1.0381 to 1.1247
     - 1.1301
     - 1.0162
     - 1.0424 to 1.1243
     - 1.1295
   * - Peak-to-peak VOUT from 1 us after the start of a 0.5 or 5 mA push into VOUT at a 100 uA load, through the armed fast path and its hand-over to the slow amplifier. The 60 mV limit holds the planned step of about 36 mV from the fast trip at 1.224 V to the slow level at 1.26 V with margin, and fails a sustained oscillation such as the 270 mV of the first landing
     - at most 60 mV
     - 185.72
     - 279.43 to 681.67
     - 787.54
     - 188.96
     - 285.03 to 672.8
     - 780.03
   * - Highest VOUT when 0.5 or 5 mA pushed into VOUT rises in 100 ns at a 100 uA load, against the load's LV rating with margin
     - at most 1.32 V
     - 1.589
     - 1.6926 to 2.1666
     - 2.2642
     - 1.5857
     - 1.6887 to 2.1627
     - 2.2639
   * - Lowest VOUT after sel falls, 100 uA and 20 mA, 5 and 40 pF
     - at least 0.95 V
     - 0.98146
     - 0.9847 to 1.0022
     - 1.0059
     - 0.98031
     - 0.98379 to 1.0022
     - 1.0059
   * - Highest VOUT after sel rises, 100 uA and 20 mA, 5 and 40 pF
     - at most 1.32 V
     - 1.1975
     - 1.2026 to 1.2054
     - 1.2072
     - 1.1975
     - 1.2025 to 1.2027
     - 1.2072
   * - Time from sel falling until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.10183
     - 0.1158 to 0.19624
     - 0.368
     - 0.10388
     - 0.12024 to 0.20533
     - 0.40059
   * - Time from sel rising until VOUT stays within 1% of its new level
     - at most 20 us
     - 0.18653
     - 0.21617 to 0.22281
     - 0.26236
     - 0.19259
     - 0.22014 to 0.22989
     - 0.26942
   * - Feedback node before trim at code 1000, 27 C, 3.3 V, against 0.900 V, within the plan's pre-trim budget
     - at least -4.5, at most 4.5 %
     - -2.396
     - none
     - 1.4041
     - -2.3111
     - none
     - 1.2778
   * - Lowest settled VREF over four start-ups with 3-sigma amplifier offset and mirror error forced in both signs
     - at least 0.846 V
     - 0.87415
     - 0.87735
     - 0.88001
     - 0.87415
     - 0.87735
     - 0.88001
   * - Largest VOUT move in the test sequences 10 to 01 and 10 to 00, skews up to 1 us, atest forced at 0 V and VIN, and on monitor entry at 100 uA and 5 pF with atest held at 0 and 0.4 V
     - at most 40 mV
     - 0.19264
     - 1.7205 to 16.104
     - 16.104
     - 0.19847
     - 1.7561 to 16.095
     - 16.095
   * - Highest VOUT in the test sequences, against the load's LV rating with margin
     - at most 1.32 V
     - 1.1952
     - 1.1965 to 1.2008
     - 1.2008
     - 1.1953
     - 1.1965 to 1.2006
     - 1.2006
   * - Largest vref move in the test sequences, 1% of VREF
     - at most 9 mV
     - 1.5359
     - 2.0378 to 2.0399
     - 2.0399
     - 1.5308
     - 2.0365 to 2.0382
     - 2.0382
   * - atest leakage with test mode off, atest at 0 V and VIN
     - at most 10 nA
     - 4.3592e-06
     - 0.0082144 to 0.06782
     - 0.56111
     - 4.3592e-06
     - 0.0082144 to 0.067821
     - 0.56111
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
     - 91.032
     - 86.87
     - 87.118 to 90.986
     - 91.032
   * - Monitor current with test mode off
     - at most 1 uA
     - 0.00079627
     - 0.00088309
     - 0.0016523
     - 0.00079626
     - 0.00088311
     - 0.0016523
