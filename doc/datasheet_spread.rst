.. Made by fillband/datasheet.py.

From the whole sign-off run of signoff/fillband.toml at commit e43aa82, lna_core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (dB)
     - Samples, least to greatest (dB)
     - Sigma (dB)
   * - tt
     - 14.35
     - 14.01 to 14.62
     - 0.18
   * - ss_hot
     - 13.81
     - 13.70 to 14.33
     - 0.20
   * - ss_cold
     - 14.21
     - 13.97 to 14.57
     - 0.18
   * - ff_cold
     - 15.06
     - 15.07 to 15.67
     - 0.22
   * - all four
     - 13.81 to 15.06
     - 13.70 to 15.67
     - 
