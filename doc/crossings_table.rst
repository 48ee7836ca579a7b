.. Written by python3 -m cruxquiet.results crossings (make crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_low_hot
     - fast_high_cold
     - slow_low_hot
     - slow_passives_best
     - fast_passives_worst
   * - psrr_100k
     - at least 30 dB
     - 42.42
     - 45.25
     - 40.94
     - 44.51
     - 41.82
   * - load_step_undershoot
     - at most 100 mV
     - 50.98 to 53.96
     - 35.81 to 37.62
     - 56.26 to 58.83
     - 38.51 to 39.99
     - 53 to 55.88
   * - load_step_settle
     - at most 2 us
     - 0.014
     - 0
     - 0.07605 to 0.07651
     - 0
     - 0.03963 to 0.04001
   * - phase_margin
     - at least 45 deg
     - 81.41 to 92.46
     - 80.91 to 91.7
     - 83.93 to 93.44
     - 81.65 to 92.15
     - 83.18 to 92.96
   * - function_typical
     - at least -3, at most 3 %
     - -0.2869 to -0.1954
     - -0.2554 to -0.1538
     - 0.7118 to 0.811
     - -0.2296 to -0.1209
     - 0.679 to 0.7736
   * - function
     - at least -6, at most 6 %
     - -0.2869 to -0.1954
     - -0.2554 to -0.1538
     - 0.7118 to 0.811
     - -0.2296 to -0.1209
     - 0.679 to 0.7736
   * - startup
     - at most 500 us
     - 0 to 29.05
     - 0 to 24.5
     - 0 to 42.73
     - 0 to 26.7
     - 0 to 40.02
   * - startup_overshoot
     - at most 10 %
     - 0.1771 to 0.2469
     - 0.1971 to 0.2607
     - 0.1448 to 0.2314
     - 0.1857 to 0.2613
     - 0.1561 to 0.2142
   * - npn_vce
     - at most 1.5 V
     - 0.5444 to 0.5448
     - 0.7058 to 0.7302
     - 0.5554 to 0.6175
     - 0.7129 to 0.7265
     - 0.5548 to 0.5562
   * - bgr_phase_margin
     - at least 45 deg
     - 84.89
     - 82.46
     - 85.1
     - 82.92
     - 84.85
   * - monitor_phase_margin
     - at least 45 deg
     - 65.71 to 66.28
     - none
     - 66.02 to 66.62
     - 65.18 to 66.41
     - 65.95 to 66.61
   * - psrr_10m
     - at least 20 dB
     - 19.9 to 19.91 (missed)
     - 20.2 to 20.22
     - 21.05 to 21.06
     - 20.01 to 20.03
     - 21.21 to 21.22
   * - release_peak
     - at most 1.32 V
     - 1.272 to 1.323 (missed)
     - 1.214 to 1.277
     - 1.285 to 1.356 (missed)
     - 1.222 to 1.302
     - 1.276 to 1.325 (missed)
   * - gain_margin
     - at least 10 dB
     - 33.06 to 40.02
     - 30.97 to 38.55
     - 33.57 to 42.04
     - 31.98 to 38.88
     - 32.55 to 41.47
   * - release_vref_kick
     - at most 9 mV
     - 1.82 to 5.025
     - 1.504 to 4.591
     - 1.411 to 3.902
     - 1.746 to 4.492
     - 1.296 to 3.949
   * - clamp_phase_margin
     - at least 45 deg
     - 79.9 to 91.58
     - 73.75 to 87.27
     - 83.75 to 92.44
     - 76.51 to 88.38
     - 81.21 to 89.2
   * - bgr_forced_startup
     - at least 0.846 V
     - 0.8741
     - 0.8733
     - 0.8829
     - 0.8737
     - 0.8825
   * - follower_phase_margin
     - at least 45 deg
     - 86.88 to 91.23
     - 86.62 to 90.83
     - 87.52 to 91.25
     - 86.82 to 91.14
     - 87.37 to 90.89
   * - monitor_off_current
     - at most 1 uA
     - 0.001572
     - 0.0009099
     - 0.001008
     - 0.0007931
     - 0.001743
   * - crossing_monitor_ratio
     - at least -5, at most 5 %
     - -0.3396 to 0.927
     - -0.4735 to 0.721
     - -0.4408 to 0.5858
     - -0.7317 to 0.4849
     - -0.3342 to 0.8064
   * - clamp_armed_phase_margin
     - at least 45 deg
     - none
     - -82.48 to -14.78 (missed)
     - none
     - none
     - none
   * - sense_ratio
     - at least -1, at most 1 %
     - -1.062 to 0.4291 (missed)
     - -1.287 to 0.5201 (missed)
     - -1.014 to 0.4081 (missed)
     - -1.21 to 0.4817 (missed)
     - -1.077 to 0.4396 (missed)
   * - sense_ratio_1ma
     - at least -1, at most 1 %
     - -1.563 to 1.449 (missed)
     - -2.165 to 1.952 (missed)
     - -1.517 to 1.424 (missed)
     - -2.066 to 1.893 (missed)
     - -1.579 to 1.457 (missed)
   * - ea_gain
     - at least 60 dB
     - 90.31
     - 87.72
     - 88.06
     - 87.33
     - 91.49
