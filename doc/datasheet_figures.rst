.. Made by fillband/datasheet.py.

From the whole sign-off run of signoff/fillband.toml at commit e43aa82, lna_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 38 12 9 9 9 6 17

   * - Figure
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Source
   * - S21, least over 3.1 to 4.8 GHz, after calibration
     - >= 10
     - 13.16
     - 13.94
     - 14.93
     - dB
     - transistors, core extracted
   * - In-band gain ripple, 3.1 to 4.8 GHz
     - <= 2.5
     - 0.2965
     - 0.4412
     - 1.023
     - dB
     - transistors, core extracted
   * - NF, greatest over 3.1 to 4.8 GHz, from .noise with a 50 ohm source
     - <= 5.5
     - 3.423
     - 4.333
     - 5.194
     - dB
     - transistors, core extracted
   * - IIP3, tones at 3.95 and 4.05 GHz
     - >= -12
     - -11.06
     - -9.532
     - -9.532
     - dBm
     - transistors, core extracted
   * - Rollett K, least from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - >= 1
     - 60.33
     - 83.06
     - 97.36
     - 
     - transistors, core extracted
   * - Rollett |delta|, greatest from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - <= 1
     - 0.8791
     - 0.8987
     - 0.9142
     - 
     - transistors, core extracted
   * - Ringing after a charge kick at the common-gate sources and the follower gate, later half over earlier half, 8 samples
     - <= 1
     - 1.11e-07
     - 1.889e-07
     - 2.535e-07
     - 
     - transistors, core extracted
   * - S11, greatest over 3.1 to 4.8 GHz
     - <= -10 (stretch)
     - -4.931
     - -4.811
     - -4.811
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, tt
     - >= 10
     - 14.35
     - 14.35
     - 14.35
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ss_hot
     - >= 10
     - 13.81
     - 
     - 13.81
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ss_cold
     - >= 10
     - 14.21
     - 
     - 14.21
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ff_cold
     - >= 10
     - 15.06
     - 
     - 15.06
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, tt
     - printed (stretch)
     - 14.35
     - 14.35
     - 14.35
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_hot
     - printed (stretch)
     - 13.06
     - 
     - 13.06
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_cold
     - printed (stretch)
     - 13.65
     - 
     - 13.65
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ff_cold
     - printed (stretch)
     - 17.59
     - 
     - 17.59
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration, tt
     - >= 10
     - 14.54
     - 14.54
     - 14.54
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration
     - >= 10
     - 13.61
     - 14.54
     - 15.61
     - dB
     - transistors, core extracted
   * - Supply power after calibration, typical, 1.8 V, 27 C
     - <= 20
     - 19.72
     - 19.72
     - 19.72
     - mW
     - transistors, core extracted
   * - Reference current after a supply ramp, over its forced-on value
     - >= 0.95, <= 1.05
     - 1
     - 1
     - 1
     - 
     - transistors
   * - Full-scale difference at the comparator inputs, code 0 to code 31
     - >= 300
     - 949.4
     - 1013
     - 1013
     - mV
     - transistors, core extracted
   * - Model against transistors, S21 at 4 GHz
     - <= 0.5
     - 0.02147
     - 0.02147
     - 0.02339
     - dB
     - model, fitted to transistors
   * - Spurious-free dynamic range in 1 MHz, on the model
     - >= 60 (stretch)
     - 65.93
     - 66.55
     - 66.61
     - dB
     - model, fitted to transistors
   * - Self-checking bench failures
     - <= 0
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - Outputs unknown after reset
     - <= 0
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - Worst setup slack, slow and fast corners, 5% derate
     - >= 0
     - 33.04
     - 33.04
     - 33.04
     - ns
     - routed layout
   * - Worst hold slack, slow and fast corners, 5% derate
     - >= 0
     - 0.2056
     - 0.2056
     - 0.2056
     - ns
     - routed layout
   * - Routing violations after detailed routing
     - <= 0
     - 0
     - 0
     - 0
     - 
     - routed layout
   * - Ringing at the end of the ringdown window over its peak just after the kick, 8 samples
     - <= 0.01
     - 9.982e-12
     - 1.565e-11
     - 1.836e-11
     - 
     - transistors, core extracted
   * - Follower sink current at the calibrated code
     - >= 4.3
     - 4.583
     - 5.132
     - 5.928
     - mA
     - transistors, core extracted
   * - Full-scale difference at the comparator inputs, fast devices at 85 C and 1.7 V
     - >= 300
     - 830.7
     - 
     - 830.7
     - mV
     - transistors, core extracted
   * - Phase margin of bias_ref's regulation loop, opened at MIA's gate
     - >= 45
     - 87.6
     - 87.99
     - 88.46
     - deg
     - transistors
   * - Calibrated code, at least 3 codes from either rail at every corner and mismatch sample, 8 samples
     - >= 3, <= 28
     - 4
     - 15.62
     - 23
     - 
     - transistors, core extracted
   * - Sigma of S21 at 4 GHz after calibration over the mismatch samples, 8 samples
     - <= 0.3
     - 0.1797
     - 0.1846
     - 0.2212
     - dB
     - transistors, core extracted
   * - cal_error at the end of a calibration with R_ext open
     - >= 1
     - 1
     - 1
     - 1
     - 
     - transistors, core extracted
   * - cal_error at the end of a calibration with R_ext in place
     - <= 0
     - 0
     - 0
     - 0
     - 
     - transistors, core extracted
   * - S21 of the fitted model, least over 3.1 to 4.8 GHz
     - >= 10
     - 13.17
     - 13.95
     - 14.93
     - dB
     - model, fitted to transistors
   * - Spread of S21 at 4 GHz over the corners, after calibration
     - <= 1.5
     - 
     - 
     - 1.254
     - dB
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the corners, code 16
     - printed
     - 
     - 
     - 4.534
     - dB
     - transistors, core extracted
