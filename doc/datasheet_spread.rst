.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit c25bd9b), lna_core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (dB)
     - Samples, least to greatest (dB)
     - Sigma (dB)
   * - tt
     - 13.54
     - 13.33 to 13.84
     - 0.16
   * - ss_hot
     - 13.40
     - 13.05 to 13.62
     - 0.19
   * - ss_cold
     - 13.80
     - 13.58 to 14.06
     - 0.16
   * - ff_cold
     - 14.52
     - 14.30 to 14.82
     - 0.18
   * - all four
     - 13.40 to 14.52
     - 13.05 to 14.82
     - 
