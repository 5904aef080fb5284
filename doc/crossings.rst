Crossings
=========

The blocks' shortest benches were run once at the crossings of the specification's ranges that lie
outside the four corners, by ``make crossings`` (``fillband/crossings.py``) at commit
1e86110, with the cells as in ``signoff/fillband.toml`` (lna_core extracted, the rest schematic).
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
     - 1056.9
   * - calib
     - code0_mv
     - -768.85
   * - calib
     - code31_mv
     - 288.02
   * - calib
     - trip_offset_mv
     - 0.26397
   * - startup
     - iref_ratio
     - 1
   * - startup
     - idac_ua
     - 11.348
   * - startup
     - isf_ua
     - 155.76
   * - rf
     - code
     - 17
   * - rf
     - s21_min_db
     - 13.459
   * - rf
     - ripple_db
     - 0.89474
   * - rf
     - nf_max_db
     - 4.0398
   * - rf
     - s21_4g_db
     - 14.09
   * - rf
     - k_min
     - 92.56
   * - rf
     - delta_max
     - 0.90704
   * - rf
     - ring_ratio
     - 2.3322e-07
   * - rf
     - ring_tail
     - 1.5856e-11
   * - rf
     - sink_ma
     - 4.736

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
     - 719.79
   * - calib
     - code0_mv
     - -702.62
   * - calib
     - code31_mv
     - 17.173
   * - calib
     - trip_offset_mv
     - 0.31106
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 13.474
   * - startup
     - isf_ua
     - 133.62
   * - rf
     - code
     - 29
   * - rf
     - s21_min_db
     - 12.397
   * - rf
     - ripple_db
     - 1.737
   * - rf
     - nf_max_db
     - 5.0268
   * - rf
     - s21_4g_db
     - 13.753
   * - rf
     - k_min
     - 99.46
   * - rf
     - delta_max
     - 0.90807
   * - rf
     - ring_ratio
     - 2.5093e-07
   * - rf
     - ring_tail
     - 1.9026e-11
   * - rf
     - sink_ma
     - 4.0333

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
     - 830.72
   * - calib
     - code0_mv
     - -680.63
   * - calib
     - code31_mv
     - 150.09
   * - calib
     - trip_offset_mv
     - -1.432
   * - startup
     - iref_ratio
     - 0.99998
   * - startup
     - idac_ua
     - 18.309
   * - startup
     - isf_ua
     - 192.08
   * - rf
     - code
     - 17
   * - rf
     - s21_min_db
     - 12.995
   * - rf
     - ripple_db
     - 1.005
   * - rf
     - nf_max_db
     - 4.8847
   * - rf
     - s21_4g_db
     - 13.862
   * - rf
     - k_min
     - 97.78
   * - rf
     - delta_max
     - 0.89045
   * - rf
     - ring_ratio
     - 1.3779e-07
   * - rf
     - ring_tail
     - 1.4472e-11
   * - rf
     - sink_ma
     - 5.7536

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
     - 996
   * - calib
     - code0_mv
     - -653.6
   * - calib
     - code31_mv
     - 342.4
   * - calib
     - trip_offset_mv
     - -0.026266
   * - startup
     - iref_ratio
     - 0.99997
   * - startup
     - idac_ua
     - 15.07
   * - startup
     - isf_ua
     - 220.3
   * - rf
     - code
     - 12
   * - rf
     - s21_min_db
     - 12.942
   * - rf
     - ripple_db
     - 1.5732
   * - rf
     - nf_max_db
     - 4.0323
   * - rf
     - s21_4g_db
     - 13.991
   * - rf
     - k_min
     - 89.821
   * - rf
     - delta_max
     - 0.88671
   * - rf
     - ring_ratio
     - 1.3034e-07
   * - rf
     - ring_tail
     - 1.1408e-11
   * - rf
     - sink_ma
     - 6.5502
