.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit 42ea278), lna_core extracted.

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
     - 13.26
     - 13.43
     - 14.11
     - dB
     - transistors, core extracted
   * - In-band gain ripple, 3.1 to 4.8 GHz
     - <= 2.5
     - 0.7882
     - 0.7882
     - 1.34
     - dB
     - transistors, core extracted
   * - NF, greatest over 3.1 to 4.8 GHz, from .noise with a 50 ohm source
     - <= 5.5
     - 3.556
     - 4.363
     - 4.927
     - dB
     - transistors, core extracted
   * - IIP3, tones at 3.95 and 4.05 GHz
     - >= -12
     - -10.53
     - -9.222
     - -9.222
     - dBm
     - transistors, core extracted
   * - Rollett K, least from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - >= 1
     - 84.86
     - 122.1
     - 146.6
     - 
     - transistors, core extracted
   * - Rollett \|delta\|, greatest from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - <= 1
     - 0.6529
     - 0.6689
     - 0.6807
     - 
     - transistors, core extracted
   * - Ringing after a charge kick at the common-gate sources and the follower gate, later half over earlier half, 8 samples
     - <= 1
     - 1.581e-07
     - 2.105e-07
     - 2.517e-07
     - 
     - transistors, core extracted
   * - S11, greatest over 3.1 to 4.8 GHz
     - <= -10 (stretch)
     - -8.535
     - -7.287
     - -6.116
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, tt
     - >= 10
     - 13.43
     - 13.43
     - 13.43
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
     - 13.31
     - 
     - 13.31
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ff_cold
     - >= 10
     - 14.22
     - 
     - 14.22
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, tt
     - printed (stretch)
     - 14.23
     - 14.23
     - 14.23
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_hot
     - printed (stretch)
     - 13.32
     - 
     - 13.32
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_cold
     - printed (stretch)
     - 13.73
     - 
     - 13.73
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ff_cold
     - printed (stretch)
     - 16.28
     - 
     - 16.28
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration, tt
     - >= 10
     - 13.36
     - 13.36
     - 13.36
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration
     - >= 10
     - 13.25
     - 13.36
     - 14.11
     - dB
     - transistors, core extracted
   * - Supply power after calibration, typical, 1.8 V, 27 C
     - <= 20
     - 17.64
     - 17.64
     - 17.64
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
     - 991.4
     - 1079
     - 1149
     - mV
     - transistors, core extracted
   * - Model against transistors, S21 at 4 GHz
     - <= 0.5
     - 0.0045
     - 0.0045
     - 0.008554
     - dB
     - model, fitted to transistors
   * - Spurious-free dynamic range in 1 MHz, on the model
     - >= 60 (stretch)
     - 66.42
     - 66.74
     - 67.09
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
     - 1.19e-11
     - 1.56e-11
     - 1.991e-11
     - 
     - transistors, core extracted
   * - Follower sink current at the calibrated code, 8 samples
     - >= 4.3
     - 4.484
     - 4.557
     - 4.65
     - mA
     - transistors, core extracted
   * - Full-scale difference at the comparator inputs, fast devices at 85 C and 1.7 V
     - >= 300
     - 953.5
     - 
     - 953.5
     - mV
     - transistors, core extracted
   * - Phase margin of bias_ref's regulation loop, opened at MIA's gate
     - >= 45
     - 87.57
     - 87.94
     - 88.38
     - deg
     - transistors
   * - Phase margin of the sink reference's loop, opened at MXG's gate
     - >= 45
     - 56.59
     - 70.22
     - 81.92
     - deg
     - transistors
   * - Follower sink current with R_ext shorted, at code 31
     - <= 9
     - 5.59
     - 7.046
     - 7.723
     - mA
     - pin_fault
   * - Calibrated code, at least 3 codes from either rail at every corner and mismatch sample, 8 samples
     - >= 3, <= 28
     - 5
     - 12.12
     - 22
     - 
     - transistors, core extracted
   * - Sigma of S21 at 4 GHz after calibration over the mismatch samples, 8 samples
     - <= 0.3
     - 0.1495
     - 0.1541
     - 0.1612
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
     - 13.25
     - 13.44
     - 14.15
     - dB
     - model, fitted to transistors
   * - S11, greatest over 3.1 to 4.8 GHz
     - <= -10
     - -8.535
     - -7.287
     - -6.116
     - dB
     - transistors, core extracted
   * - S22, greatest over 3.1 to 4.8 GHz
     - <= -10 (stretch)
     - -6.89
     - -6.099
     - -5.013
     - dB
     - transistors, core extracted
   * - NF, greatest over 3.1 to 4.8 GHz, with the core's wiring and gate resistance
     - <= 5.5
     - 3.911
     - 4.644
     - 5.212
     - dB
     - rf_resistance
   * - S21, least over 3.1 to 4.8 GHz after calibration, with the core's wiring and gate resistance
     - >= 10
     - 13.23
     - 13.23
     - 13.72
     - dB
     - rf_resistance
   * - S11, greatest over 3.1 to 4.8 GHz, with the core's wiring and gate resistance
     - <= -10
     - -8.364
     - -7.197
     - -6.098
     - dB
     - rf_resistance
   * - Chain power 2 us after done against the held-code operating point at the found code
     - <= 1
     - 0.01442
     - 0.08549
     - 0.2492
     - %
     - transistors, core extracted
   * - Supply power at tt, 2 us after done
     - <= 18
     - 17.64
     - 17.64
     - 17.64
     - mW
     - transistors, core extracted
   * - Least vds - vdsat over the saturated devices of gm_sense, both chop states, at the calibrated code
     - >= 50
     - 69.17
     - 91
     - 96.97
     - mV
     - transistors, core extracted
   * - Least vds - vdsat over the saturated devices of gm_sense, fast devices at 85 C and 1.7 V
     - >= 50
     - 61.01
     - 
     - 61.01
     - mV
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, typical devices at -20 C and 1.7 V
     - >= 10
     - 13.32
     - 13.32
     - 13.32
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, typical devices at -20 C and 1.9 V
     - >= 10
     - 13.2
     - 13.2
     - 13.2
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, typical devices at 85 C and 1.7 V
     - >= 10
     - 13.68
     - 13.68
     - 13.68
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, typical devices at 85 C and 1.9 V
     - >= 10
     - 13.62
     - 13.62
     - 13.62
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, slow devices at -20 C and 1.9 V
     - >= 10
     - 13.18
     - 
     - 13.18
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, slow devices at 85 C and 1.9 V
     - >= 10
     - 13.73
     - 
     - 13.73
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, fast devices at -20 C and 1.7 V
     - >= 10
     - 14.01
     - 
     - 14.01
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, fast devices at 85 C and 1.7 V
     - >= 10
     - 13.02
     - 
     - 13.02
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, fast devices at 85 C and 1.9 V
     - >= 10
     - 13.21
     - 
     - 13.21
     - dB
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the corners, after calibration
     - <= 1.5
     - 
     - 
     - 0.91
     - dB
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the corners, code 16
     - printed
     - 
     - 
     - 2.957
     - dB
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the supply and temperature ranges, after calibration
     - <= 1.5
     - 
     - 
     - 1.201
     - dB
     - transistors, core extracted
