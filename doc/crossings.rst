Crossings
=========

The blocks' shortest benches were run once at the crossings of the specification's ranges that lie
outside the four corners, by ``make crossings`` (``fillband/crossings.py``) at commit
33fccd4, with the cells as in ``signoff/fillband.toml`` (lna_core extracted, the rest schematic).
R_ext is 1% high with slow devices and 1% low with fast ones.

S21 at 4 GHz after calibration (rf bench) at each crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - S21 at 4 GHz (dB)
   * - tt_cold_1v7
     - 11
     - 13.322
   * - tt_cold_1v9
     - 9
     - 13.199
   * - tt_hot_1v7
     - 16
     - 13.679
   * - tt_hot_1v9
     - 14
     - 13.623
   * - ss_cold_1v9_high
     - 12
     - 13.176
   * - ss_hot_1v9_high
     - 17
     - 13.73
   * - ff_cold_1v7_low
     - 7
     - 14.011
   * - ff_hot_1v7_low
     - 13
     - 13.016
   * - ff_hot_1v9_low
     - 11
     - 13.211
   * - ff_hot_1v7_high
     - 24
     - 13.71
   * - ss_cold_1v7_low
     - 9
     - 12.933

tt_cold_1v7
-----------

Typical devices, -20 C, 1.7 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1050.7
   * - calib
     - code0_mv
     - -605.11
   * - calib
     - code31_mv
     - 445.62
   * - calib
     - trip_offset_mv
     - -1.1128
   * - calib
     - headroom_mv
     - 77.344
   * - startup
     - iref_ratio
     - 0.99997
   * - startup
     - idac_ua
     - 12.444
   * - startup
     - isf_ua
     - 163.35
   * - rf
     - code
     - 11
   * - rf
     - s21_min_db
     - 13.322
   * - rf
     - ripple_db
     - 0.84929
   * - rf
     - nf_max_db
     - 3.9363
   * - rf
     - s21_4g_db
     - 13.322
   * - rf
     - k_min
     - 127.38
   * - rf
     - delta_max
     - 0.66604
   * - rf
     - ring_ratio
     - 2.1229e-07
   * - rf
     - ring_tail
     - 1.4996e-11
   * - rf
     - sink_ma
     - 4.4888
   * - rf
     - s11_max_db
     - -7.2898
   * - rf_resistance
     - code
     - 12
   * - rf_resistance
     - s21_min_db
     - 13.141
   * - rf_resistance
     - nf_max_db
     - 4.2096
   * - rf_resistance
     - s11_max_db
     - -7.2306

tt_cold_1v9
-----------

Typical devices, -20 C, 1.9 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1124.4
   * - calib
     - code0_mv
     - -592.35
   * - calib
     - code31_mv
     - 532
   * - calib
     - trip_offset_mv
     - -0.70696
   * - calib
     - headroom_mv
     - 88.751
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 12.839
   * - startup
     - isf_ua
     - 164.65
   * - rf
     - code
     - 9
   * - rf
     - s21_min_db
     - 13.199
   * - rf
     - ripple_db
     - 0.92776
   * - rf
     - nf_max_db
     - 3.9485
   * - rf
     - s21_4g_db
     - 13.199
   * - rf
     - k_min
     - 122.18
   * - rf
     - delta_max
     - 0.6661
   * - rf
     - ring_ratio
     - 2.074e-07
   * - rf
     - ring_tail
     - 1.4612e-11
   * - rf
     - sink_ma
     - 4.5828
   * - rf
     - s11_max_db
     - -7.3631
   * - rf_resistance
     - code
     - 10
   * - rf_resistance
     - s21_min_db
     - 13.066
   * - rf_resistance
     - nf_max_db
     - 4.2232
   * - rf_resistance
     - s11_max_db
     - -7.2936

tt_hot_1v7
----------

Typical devices, 85 C, 1.7 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1006.7
   * - calib
     - code0_mv
     - -770.56
   * - calib
     - code31_mv
     - 236.11
   * - calib
     - trip_offset_mv
     - -0.83428
   * - calib
     - headroom_mv
     - 94.247
   * - startup
     - iref_ratio
     - 0.99997
   * - startup
     - idac_ua
     - 15.673
   * - startup
     - isf_ua
     - 163.15
   * - rf
     - code
     - 16
   * - rf
     - s21_min_db
     - 13.678
   * - rf
     - ripple_db
     - 0.6656
   * - rf
     - nf_max_db
     - 4.8088
   * - rf
     - s21_4g_db
     - 13.679
   * - rf
     - k_min
     - 118.68
   * - rf
     - delta_max
     - 0.6707
   * - rf
     - ring_ratio
     - 2.1954e-07
   * - rf
     - ring_tail
     - 1.6639e-11
   * - rf
     - sink_ma
     - 4.4865
   * - rf
     - s11_max_db
     - -7.1505
   * - rf_resistance
     - code
     - 18
   * - rf_resistance
     - s21_min_db
     - 13.575
   * - rf_resistance
     - nf_max_db
     - 5.0644
   * - rf_resistance
     - s11_max_db
     - -6.9943

tt_hot_1v9
----------

Typical devices, 85 C, 1.9 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1098.4
   * - calib
     - code0_mv
     - -766.48
   * - calib
     - code31_mv
     - 331.88
   * - calib
     - trip_offset_mv
     - -2.2789
   * - calib
     - headroom_mv
     - 104.88
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 16.063
   * - startup
     - isf_ua
     - 164.21
   * - rf
     - code
     - 14
   * - rf
     - s21_min_db
     - 13.622
   * - rf
     - ripple_db
     - 0.72365
   * - rf
     - nf_max_db
     - 4.7953
   * - rf
     - s21_4g_db
     - 13.623
   * - rf
     - k_min
     - 114.84
   * - rf
     - delta_max
     - 0.67077
   * - rf
     - ring_ratio
     - 2.1504e-07
   * - rf
     - ring_tail
     - 1.702e-11
   * - rf
     - sink_ma
     - 4.5752
   * - rf
     - s11_max_db
     - -7.2324
   * - rf_resistance
     - code
     - 16
   * - rf_resistance
     - s21_min_db
     - 13.564
   * - rf_resistance
     - nf_max_db
     - 5.0352
   * - rf_resistance
     - s11_max_db
     - -7.06

ss_cold_1v9_high
----------------

Slow devices, -20 C, 1.9 V, resistors and capacitors high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1062.8
   * - calib
     - code0_mv
     - -637.96
   * - calib
     - code31_mv
     - 424.8
   * - calib
     - trip_offset_mv
     - -0.19516
   * - calib
     - headroom_mv
     - 80.483
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 11.348
   * - startup
     - isf_ua
     - 146.98
   * - rf
     - code
     - 12
   * - rf
     - s21_min_db
     - 13.131
   * - rf
     - ripple_db
     - 1.366
   * - rf
     - nf_max_db
     - 4.1495
   * - rf
     - s21_4g_db
     - 13.176
   * - rf
     - k_min
     - 131.83
   * - rf
     - delta_max
     - 0.67448
   * - rf
     - ring_ratio
     - 2.3622e-07
   * - rf
     - ring_tail
     - 1.7308e-11
   * - rf
     - sink_ma
     - 4.6418
   * - rf
     - s11_max_db
     - -8.6488
   * - rf_resistance
     - code
     - 13
   * - rf_resistance
     - s21_min_db
     - 12.852
   * - rf_resistance
     - nf_max_db
     - 4.4425
   * - rf_resistance
     - s11_max_db
     - -8.516

ss_hot_1v9_high
---------------

Slow devices, 85 C, 1.9 V, resistors and capacitors high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1051.8
   * - calib
     - code0_mv
     - -805.36
   * - calib
     - code31_mv
     - 246.48
   * - calib
     - trip_offset_mv
     - 0.24547
   * - calib
     - headroom_mv
     - 107.35
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 14.187
   * - startup
     - isf_ua
     - 145.89
   * - rf
     - code
     - 17
   * - rf
     - s21_min_db
     - 13.697
   * - rf
     - ripple_db
     - 1.3239
   * - rf
     - nf_max_db
     - 4.9432
   * - rf
     - s21_4g_db
     - 13.73
   * - rf
     - k_min
     - 111.84
   * - rf
     - delta_max
     - 0.67821
   * - rf
     - ring_ratio
     - 2.4438e-07
   * - rf
     - ring_tail
     - 1.9327e-11
   * - rf
     - sink_ma
     - 4.637
   * - rf
     - s11_max_db
     - -8.5236
   * - rf_resistance
     - code
     - 20
   * - rf_resistance
     - s21_min_db
     - 13.726
   * - rf_resistance
     - nf_max_db
     - 5.1552
   * - rf_resistance
     - s11_max_db
     - -8.1915

ff_cold_1v7_low
---------------

Fast devices, -20 C, 1.7 V, resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1040.5
   * - calib
     - code0_mv
     - -533.05
   * - calib
     - code31_mv
     - 507.5
   * - calib
     - trip_offset_mv
     - -1.4545
   * - calib
     - headroom_mv
     - 75.165
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 14.519
   * - startup
     - isf_ua
     - 190.03
   * - rf
     - code
     - 7
   * - rf
     - s21_min_db
     - 13.911
   * - rf
     - ripple_db
     - 1.1782
   * - rf
     - nf_max_db
     - 3.646
   * - rf
     - s21_4g_db
     - 14.011
   * - rf
     - k_min
     - 100.87
   * - rf
     - delta_max
     - 0.65663
   * - rf
     - ring_ratio
     - 1.6972e-07
   * - rf
     - ring_tail
     - 1.2762e-11
   * - rf
     - sink_ma
     - 4.448
   * - rf
     - s11_max_db
     - -6.0762
   * - rf_resistance
     - code
     - 8
   * - rf_resistance
     - s21_min_db
     - 13.801
   * - rf_resistance
     - nf_max_db
     - 3.8858
   * - rf_resistance
     - s11_max_db
     - -6.0336

ff_hot_1v7_low
--------------

Fast devices, 85 C, 1.7 V, resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 953.47
   * - calib
     - code0_mv
     - -713.88
   * - calib
     - code31_mv
     - 239.6
   * - calib
     - trip_offset_mv
     - -2.8595
   * - calib
     - headroom_mv
     - 61.015
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 18.309
   * - startup
     - isf_ua
     - 190.76
   * - rf
     - code
     - 13
   * - rf
     - s21_min_db
     - 12.807
   * - rf
     - ripple_db
     - 1.088
   * - rf
     - nf_max_db
     - 4.8487
   * - rf
     - s21_4g_db
     - 13.016
   * - rf
     - k_min
     - 130.56
   * - rf
     - delta_max
     - 0.66195
   * - rf
     - ring_ratio
     - 1.7422e-07
   * - rf
     - ring_tail
     - 1.4692e-11
   * - rf
     - sink_ma
     - 4.4393
   * - rf
     - s11_max_db
     - -5.9732
   * - rf_resistance
     - code
     - 16
   * - rf_resistance
     - s21_min_db
     - 12.628
   * - rf_resistance
     - nf_max_db
     - 5.0999
   * - rf_resistance
     - s11_max_db
     - -5.9005

ff_hot_1v9_low
--------------

Fast devices, 85 C, 1.9 V, resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1055.8
   * - calib
     - code0_mv
     - -697.98
   * - calib
     - code31_mv
     - 357.78
   * - calib
     - trip_offset_mv
     - -28.165
   * - calib
     - headroom_mv
     - 49.713
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 18.795
   * - startup
     - isf_ua
     - 192.15
   * - rf
     - code
     - 11
   * - rf
     - s21_min_db
     - 13.04
   * - rf
     - ripple_db
     - 1.0885
   * - rf
     - nf_max_db
     - 4.7416
   * - rf
     - s21_4g_db
     - 13.211
   * - rf
     - k_min
     - 119.55
   * - rf
     - delta_max
     - 0.66202
   * - rf
     - ring_ratio
     - 1.7029e-07
   * - rf
     - ring_tail
     - 1.4928e-11
   * - rf
     - sink_ma
     - 4.5329
   * - rf
     - s11_max_db
     - -6.0004
   * - rf_resistance
     - code
     - 13
   * - rf_resistance
     - s21_min_db
     - 12.938
   * - rf_resistance
     - nf_max_db
     - 5.0105
   * - rf_resistance
     - s11_max_db
     - -5.9199

ff_hot_1v7_high
---------------

Fast devices, 85 C, 1.7 V, resistors and capacitors high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 861.39
   * - calib
     - code0_mv
     - -763.84
   * - calib
     - code31_mv
     - 97.547
   * - calib
     - trip_offset_mv
     - -0.9474
   * - calib
     - headroom_mv
     - 54.59
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 13.474
   * - startup
     - isf_ua
     - 132.77
   * - rf
     - code
     - 24
   * - rf
     - s21_min_db
     - 13.488
   * - rf
     - ripple_db
     - 1.1724
   * - rf
     - nf_max_db
     - 4.7087
   * - rf
     - s21_4g_db
     - 13.71
   * - rf
     - k_min
     - 136.95
   * - rf
     - delta_max
     - 0.67564
   * - rf
     - ring_ratio
     - 2.3324e-07
   * - rf
     - ring_tail
     - 1.9448e-11
   * - rf
     - sink_ma
     - 4.3852
   * - rf
     - s11_max_db
     - -6.9543
   * - rf_resistance
     - code
     - 27
   * - rf_resistance
     - s21_min_db
     - 13.074
   * - rf_resistance
     - nf_max_db
     - 5.0423
   * - rf_resistance
     - s11_max_db
     - -6.8919

ss_cold_1v7_low
---------------

Slow devices, -20 C, 1.7 V, resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1069.4
   * - calib
     - code0_mv
     - -587.63
   * - calib
     - code31_mv
     - 481.81
   * - calib
     - trip_offset_mv
     - -0.050724
   * - calib
     - headroom_mv
     - 92.843
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 15.07
   * - startup
     - isf_ua
     - 206.99
   * - rf
     - code
     - 9
   * - rf
     - s21_min_db
     - 12.933
   * - rf
     - ripple_db
     - 1.0478
   * - rf
     - nf_max_db
     - 4.1386
   * - rf
     - s21_4g_db
     - 12.933
   * - rf
     - k_min
     - 114.14
   * - rf
     - delta_max
     - 0.66533
   * - rf
     - ring_ratio
     - 1.874e-07
   * - rf
     - ring_tail
     - 1.3687e-11
   * - rf
     - sink_ma
     - 4.5888
   * - rf
     - s11_max_db
     - -7.0057
   * - rf_resistance
     - code
     - 10
   * - rf_resistance
     - s21_min_db
     - 12.832
   * - rf_resistance
     - nf_max_db
     - 4.4051
   * - rf_resistance
     - s11_max_db
     - -6.9302
