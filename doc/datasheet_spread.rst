.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit 10d12d8), lna_core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (dB)
     - Samples, least to greatest (dB)
     - Sigma (dB)
   * - tt
     - 13.54
     - 13.35 to 13.73
     - 0.13
   * - ss_hot
     - 13.40
     - 13.28 to 13.59
     - 0.13
   * - ss_cold
     - 13.80
     - 13.63 to 13.93
     - 0.11
   * - ff_cold
     - 14.52
     - 14.53 to 14.83
     - 0.11
   * - all four
     - 13.40 to 14.52
     - 13.28 to 14.83
     - 
