.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit 42ea278), lna_core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (dB)
     - Samples, least to greatest (dB)
     - Sigma (dB)
   * - tt
     - 13.43
     - 13.38 to 13.82
     - 0.15
   * - ss_hot
     - 13.81
     - 13.78 to 14.26
     - 0.16
   * - ss_cold
     - 13.31
     - 13.30 to 13.71
     - 0.15
   * - ff_cold
     - 14.22
     - 13.98 to 14.42
     - 0.16
   * - all four
     - 13.31 to 14.22
     - 13.30 to 14.42
     - 
