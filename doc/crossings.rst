Crossings
=========

The blocks' shortest benches were run once at the crossings of the specification's ranges that lie
outside the four corners, by ``make crossings`` (``fillband/crossings.py``) at commit
fdd328f with uncommitted changes, with the cells as in ``signoff/fillband.toml`` (lna_core extracted, the rest schematic).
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
     - -768.83
   * - calib
     - code31_mv
     - 288.02
   * - calib
     - trip_offset_mv
     - 0.26419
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
     - 13.781
   * - rf
     - ripple_db
     - 0.71834
   * - rf
     - nf_max_db
     - 4.0061
   * - rf
     - s21_4g_db
     - 14.172
   * - rf
     - k_min
     - 84.942
   * - rf
     - delta_max
     - 0.90704
   * - rf
     - ring_ratio
     - 2.3312e-07
   * - rf
     - ring_tail
     - 1.7069e-11
   * - rf
     - sink_ma
     - 4.7357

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
     - 719.78
   * - calib
     - code0_mv
     - -702.61
   * - calib
     - code31_mv
     - 17.173
   * - calib
     - trip_offset_mv
     - 0.31123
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
     - 12.358
   * - rf
     - ripple_db
     - 1.7209
   * - rf
     - nf_max_db
     - 5.0399
   * - rf
     - s21_4g_db
     - 13.734
   * - rf
     - k_min
     - 101.58
   * - rf
     - delta_max
     - 0.90807
   * - rf
     - ring_ratio
     - 2.5e-07
   * - rf
     - ring_tail
     - 1.8282e-11
   * - rf
     - sink_ma
     - 4.0335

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
     - -1.4319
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
     - 13.033
   * - rf
     - ripple_db
     - 1.0353
   * - rf
     - nf_max_db
     - 4.8683
   * - rf
     - s21_4g_db
     - 13.894
   * - rf
     - k_min
     - 95.242
   * - rf
     - delta_max
     - 0.89045
   * - rf
     - ring_ratio
     - 1.4091e-07
   * - rf
     - ring_tail
     - 1.4023e-11
   * - rf
     - sink_ma
     - 5.7533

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
     - -653.59
   * - calib
     - code31_mv
     - 342.4
   * - calib
     - trip_offset_mv
     - -0.026265
   * - startup
     - iref_ratio
     - 0.99998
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
     - 13.609
   * - rf
     - ripple_db
     - 1.0832
   * - rf
     - nf_max_db
     - 3.9762
   * - rf
     - s21_4g_db
     - 14.156
   * - rf
     - k_min
     - 78.771
   * - rf
     - delta_max
     - 0.88671
   * - rf
     - ring_ratio
     - 1.2801e-07
   * - rf
     - ring_tail
     - 1.2508e-11
   * - rf
     - sink_ma
     - 6.5491
