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
     - 42.54
     - 45.43
     - 41.02
     - 44.66
     - 41.91
   * - load_step_undershoot
     - at most 100 mV
     - 50.98 to 53.95
     - 35.81 to 37.62
     - 56.25 to 58.83
     - 38.51 to 39.99
     - 52.99 to 55.88
   * - load_step_settle
     - at most 2 us
     - 0.014 to 0.02026
     - 0
     - 0.07605 to 0.07651
     - 0
     - 0.03764 to 0.03963
   * - phase_margin
     - at least 45 deg
     - 441.4 to 452.4
     - 440.9 to 451.5
     - 443.9 to 453.4
     - 441.6 to 452.1
     - 443.2 to 452.8
   * - function_typical
     - at least -3, at most 3 %
     - -0.2472 to -0.1705
     - -0.2183 to -0.1317
     - 0.7438 to 0.8288
     - -0.1934 to -0.09943
     - 0.716 to 0.7949
   * - function
     - at least -6, at most 6 %
     - -0.2472 to -0.1705
     - -0.2183 to -0.1317
     - 0.7438 to 0.8288
     - -0.1934 to -0.09943
     - 0.716 to 0.7949
   * - startup
     - at most 500 us
     - 0 to 28.93
     - 0 to 24.35
     - 0 to 42.6
     - 0 to 26.58
     - 0 to 39.72
   * - startup_overshoot
     - at most 10 %
     - 0.1523 to 0.2079
     - 0.1752 to 0.2192
     - 0.1273 to 0.1944
     - 0.1645 to 0.2356
     - 0.1351 to 0.1724
   * - npn_vce
     - at most 1.5 V
     - 0.5444 to 0.5448
     - 0.7058 to 0.7302
     - 0.5554 to 0.6175
     - 0.7127 to 0.7265
     - 0.5548 to 0.5562
   * - bgr_phase_margin
     - at least 45 deg
     - 84.87
     - 82.44
     - 85.09
     - 82.9
     - 84.84
   * - monitor_phase_margin
     - at least 45 deg
     - 65.71 to 66.28
     - none
     - 66.01 to 66.62
     - 65.18 to 66.35
     - 65.95 to 66.61
   * - psrr_10m
     - at least 20 dB
     - 19.89 to 19.91 (missed)
     - 20.19 to 20.21
     - 21.04 to 21.05
     - 20 to 20.02
     - 21.2 to 21.21
   * - release_peak
     - at most 1.32 V
     - 1.272 to 1.324 (missed)
     - 1.214 to 1.277
     - 1.285 to 1.356 (missed)
     - 1.222 to 1.302
     - 1.276 to 1.325 (missed)
   * - gain_margin
     - at least 10 dB
     - 33.06 to 40.29
     - 30.96 to 39.39
     - 33.57 to 42.29
     - 31.97 to 39.14
     - 32.54 to 42.1
   * - release_vref_kick
     - at most 9 mV
     - 1.837 to 5.069
     - 1.519 to 4.622
     - 1.423 to 3.929
     - 1.768 to 4.525
     - 1.308 to 3.978
   * - clamp_phase_margin
     - at least 45 deg
     - 79.87 to 91.5
     - 73.71 to 87.25
     - 83.73 to 92.37
     - 76.43 to 88.33
     - 81.08 to 89.11
   * - bgr_forced_startup
     - at least 0.846 V
     - 0.8744
     - 0.8736
     - 0.8831
     - 0.8739
     - 0.8828
   * - follower_phase_margin
     - at least 45 deg
     - 86.88 to 91.23
     - 86.62 to 90.83
     - 87.52 to 91.25
     - 86.82 to 91.14
     - 87.37 to 90.89
   * - monitor_off_current
     - at most 1 uA
     - 0.001573
     - 0.0009102
     - 0.001008
     - 0.0007934
     - 0.001743
   * - crossing_monitor_ratio
     - at least -5, at most 5 %
     - -0.3389 to 0.929
     - -0.4725 to 0.7236
     - -0.4392 to 0.5888
     - -0.723 to 0.4878
     - -0.3331 to 0.8096
   * - clamp_armed_phase_margin
     - at least 45 deg
     - none
     - -82.55 to -14.78 (missed)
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
