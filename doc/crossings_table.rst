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
     - 42.41
     - 45.03
     - 41.11
     - 44.33
     - 41.97
   * - load_step_undershoot
     - at most 100 mV
     - 49.79 to 53.15
     - 35.19 to 37.28
     - 54.89 to 57.91
     - 37.71 to 39.46
     - 51.74 to 55.02
   * - load_step_settle
     - at most 2 us
     - 0.002
     - 0
     - 0.02534 to 0.02791
     - 0
     - 0.014
   * - phase_margin
     - at least 45 deg
     - 78.16 to 91.42
     - 77.39 to 90.21
     - 80.89 to 92.21
     - 78.29 to 90.82
     - 79.94 to 91.53
   * - bgr_phase_margin
     - at least 45 deg
     - 84.8
     - 82.3
     - 85.02
     - 82.78
     - 84.76
   * - monitor_phase_margin
     - at least 45 deg
     - 65.71 to 66.28
     - 65.13 to 65.34
     - 66.01 to 66.62
     - 65.18 to 66.09
     - 65.94 to 66.61
   * - psrr_10m
     - at least 20 dB
     - 17.73 to 17.75 (missed)
     - 18.02 to 18.05 (missed)
     - 18.62 to 18.64 (missed)
     - 17.83 to 17.86 (missed)
     - 18.77 to 18.79 (missed)
   * - release_peak
     - at most 1.32 V
     - 1.289 to 1.328 (missed)
     - 1.228 to 1.282
     - 1.301 to 1.357 (missed)
     - 1.237 to 1.307
     - 1.291 to 1.327 (missed)
   * - gain_margin
     - at least 10 dB
     - 30.89 to 38.02
     - 28.73 to 37.08
     - 31.07 to 39.73
     - 29.71 to 36.83
     - 30.08 to 39.55
   * - release_vref_kick
     - at most 9 mV
     - 2.958 to 8.311
     - 2.438 to 7.655
     - 2.421 to 6.45
     - 2.855 to 7.51
     - 2.218 to 6.541
   * - clamp_phase_margin
     - at least 45 deg
     - 79.88 to 91.13
     - 73.7 to 87.17
     - 83.66 to 91.97
     - 76.2 to 88.1
     - 80.57 to 88.77
   * - follower_phase_margin
     - at least 45 deg
     - 86.88 to 91.22
     - 86.62 to 90.83
     - 87.52 to 91.25
     - 86.82 to 91.14
     - 87.37 to 90.89
   * - monitor_off_current
     - at most 1 uA
     - 0.001574
     - none
     - 0.00101
     - 0.0007951
     - 0.001746
   * - crossing_monitor_ratio
     - at least -5, at most 5 %
     - -0.2357 to 0.8344
     - none
     - -0.3286 to 0.5193
     - -0.5671 to 0.3773
     - -0.221 to 0.7383
   * - function_typical
     - at least -3, at most 3 %
     - none
     - -0.02284 to -0.0134
     - 0.7002 to 0.8795
     - -0.003278 to 0.006531
     - 0.6816 to 0.856
   * - function
     - at least -6, at most 6 %
     - none
     - -0.02284 to -0.0134
     - 0.7002 to 0.8795
     - -0.003278 to 0.006531
     - 0.6816 to 0.856
   * - startup
     - at most 500 us
     - none
     - 0 to 236.6
     - 0 to 356.3
     - 0 to 239.1
     - 0 to 354
   * - startup_overshoot
     - at most 10 %
     - none
     - 0.003485 to 0.7102
     - 0.001656 to 0.0253
     - 0.003303 to 0.7166
     - 0.02618 to 0.02809
   * - npn_vce
     - at most 1.5 V
     - none
     - 0.706 to 0.7302
     - 0.5554 to 0.6175
     - 0.7125 to 0.7265
     - 0.5549 to 0.5562
   * - bgr_forced_startup
     - at least 0.846 V
     - none
     - 0.8746
     - 0.8836
     - 0.8748
     - 0.8834
   * - sense_ratio
     - at least -1, at most 1 %
     - -2e-05 to 0
     - -2e-05 to 0
     - -2e-05 to 0
     - -2e-05 to 0
     - -2e-05 to 0
   * - ea_gain
     - at least 60 dB
     - 90.31
     - 87.72
     - 88.06
     - 87.33
     - 91.49
