Crossings
=========

The blocks' shortest benches were run once at the crossings of the specification's ranges that lie
outside the four corners, by ``make crossings`` (``fillband/crossings.py``) at commit
c25bd9b, with the cells as in ``signoff/fillband.toml`` (lna_core extracted, the rest schematic).
R_ext is 1% high with slow devices and 1% low with fast ones.

ss_cold_1v9_high
----------------

Slow devices, cold, 1.9 V, resistors and capacitors high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 982.84
   * - calib
     - code0_mv
     - -747.16
   * - calib
     - code31_mv
     - 235.68
   * - calib
     - trip_offset_mv
     - 0.45749
   * - calib
     - headroom_mv
     - 77.994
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
     - 18
   * - rf
     - s21_min_db
     - 13.634
   * - rf
     - ripple_db
     - 1.3285
   * - rf
     - nf_max_db
     - 3.964
   * - rf
     - s21_4g_db
     - 13.662
   * - rf
     - k_min
     - 120.72
   * - rf
     - delta_max
     - 0.67448
   * - rf
     - ring_ratio
     - 2.3571e-07
   * - rf
     - ring_tail
     - 1.7122e-11
   * - rf
     - sink_ma
     - 4.6415
   * - rf
     - s11_max_db
     - -8.5936
   * - rf_resistance
     - code
     - 20
   * - rf_resistance
     - s21_min_db
     - 13.518
   * - rf_resistance
     - nf_max_db
     - 4.217
   * - rf_resistance
     - s11_max_db
     - -8.4008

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
     - 802.07
   * - calib
     - code0_mv
     - -715.93
   * - calib
     - code31_mv
     - 86.147
   * - calib
     - trip_offset_mv
     - -0.61432
   * - calib
     - headroom_mv
     - 56.915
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
     - 13.165
   * - rf
     - ripple_db
     - 0.69954
   * - rf
     - nf_max_db
     - 4.8715
   * - rf
     - s21_4g_db
     - 13.192
   * - rf
     - k_min
     - 146.59
   * - rf
     - delta_max
     - 0.67564
   * - rf
     - ring_ratio
     - 2.3114e-07
   * - rf
     - ring_tail
     - 1.8373e-11
   * - rf
     - sink_ma
     - 4.3856
   * - rf
     - s11_max_db
     - -7.1202
   * - rf_resistance
     - code
     - 28
   * - rf_resistance
     - s21_min_db
     - 12.851
   * - rf_resistance
     - nf_max_db
     - 5.1685
   * - rf_resistance
     - s11_max_db
     - -7.0386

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
     - 965.21
   * - calib
     - code0_mv
     - -695.94
   * - calib
     - code31_mv
     - 269.27
   * - calib
     - trip_offset_mv
     - -2.0492
   * - calib
     - headroom_mv
     - 59.226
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
     - 15
   * - rf
     - s21_min_db
     - 12.606
   * - rf
     - ripple_db
     - 0.97291
   * - rf
     - nf_max_db
     - 4.9296
   * - rf
     - s21_4g_db
     - 12.771
   * - rf
     - k_min
     - 132.76
   * - rf
     - delta_max
     - 0.66195
   * - rf
     - ring_ratio
     - 1.7394e-07
   * - rf
     - ring_tail
     - 1.4567e-11
   * - rf
     - sink_ma
     - 4.4394
   * - rf
     - s11_max_db
     - -6.0118
   * - rf_resistance
     - code
     - 17
   * - rf_resistance
     - s21_min_db
     - 12.409
   * - rf_resistance
     - nf_max_db
     - 5.2309
   * - rf_resistance
     - s11_max_db
     - -5.9861

ss_cold_1v7_low
---------------

Slow devices, cold, 1.7 V, resistors and capacitors low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - calib
     - fullscale_mv
     - 1033.4
   * - calib
     - code0_mv
     - -651.13
   * - calib
     - code31_mv
     - 382.23
   * - calib
     - trip_offset_mv
     - -1.6388
   * - calib
     - headroom_mv
     - 89.495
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
     - 13
   * - rf
     - s21_min_db
     - 13.249
   * - rf
     - ripple_db
     - 1.0016
   * - rf
     - nf_max_db
     - 4.0307
   * - rf
     - s21_4g_db
     - 13.252
   * - rf
     - k_min
     - 109.08
   * - rf
     - delta_max
     - 0.66548
   * - rf
     - ring_ratio
     - 1.8625e-07
   * - rf
     - ring_tail
     - 1.3186e-11
   * - rf
     - sink_ma
     - 4.5886
   * - rf
     - s11_max_db
     - -6.9878
   * - rf_resistance
     - code
     - 14
   * - rf_resistance
     - s21_min_db
     - 13.064
   * - rf_resistance
     - nf_max_db
     - 4.3197
   * - rf_resistance
     - s11_max_db
     - -6.9005
