.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit 42ea278), lna_core extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner and conditions
     - S21 at 4 GHz (dB)
   * - s21_4g_ff_hot
     - ff_cold temp=85 vdd=1.7
     - 13.02
   * - s21_4g_ss_cold_1v9
     - ss_cold temp=-20 vdd=1.9
     - 13.18
   * - s21_4g_tt_cold_1v9
     - tt temp=-20 vdd=1.9
     - 13.20
   * - s21_4g_ff_hot_1v9
     - ff_cold temp=85 vdd=1.9
     - 13.21
   * - s21_4g_ss_cold
     - ss_cold
     - 13.31
   * - s21_4g_tt_cold_1v7
     - tt temp=-20 vdd=1.7
     - 13.32
   * - s21_4g_tt
     - tt
     - 13.43
   * - s21_4g_tt_hot_1v9
     - tt temp=85 vdd=1.9
     - 13.62
   * - s21_4g_tt_hot_1v7
     - tt temp=85 vdd=1.7
     - 13.68
   * - s21_4g_ss_hot_1v9
     - ss_hot temp=85 vdd=1.9
     - 13.73
   * - s21_4g_ss_hot
     - ss_hot
     - 13.81
   * - s21_4g_ff_cold_1v7
     - ff_cold temp=-20 vdd=1.7
     - 14.01
   * - s21_4g_ff_cold
     - ff_cold
     - 14.22
   * - spread
     - 
     - 1.20
