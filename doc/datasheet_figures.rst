.. Made by fillband/datasheet.py.

From the whole sign-off run (.ci/run, commit c25bd9b), lna_core extracted.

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
     - 13.33
     - 13.54
     - 14.39
     - dB
     - transistors, core extracted
   * - In-band gain ripple, 3.1 to 4.8 GHz
     - <= 2.5
     - 0.7838
     - 0.7838
     - 1.47
     - dB
     - transistors, core extracted
   * - NF, greatest over 3.1 to 4.8 GHz, from .noise with a 50 ohm source
     - <= 5.5
     - 3.478
     - 4.327
     - 5.105
     - dB
     - transistors, core extracted
   * - IIP3, tones at 3.95 and 4.05 GHz
     - >= -12
     - -10.62
     - -9.19
     - -9.03
     - dBm
     - transistors, core extracted
   * - Rollett K, least from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - >= 1
     - 81.02
     - 118
     - 136.1
     - 
     - transistors, core extracted
   * - Rollett \|delta\|, greatest from 0.1 to 20 GHz, every corner and mismatch sample, 8 samples
     - <= 1
     - 0.6529
     - 0.6674
     - 0.6796
     - 
     - transistors, core extracted
   * - Ringing after a charge kick at the common-gate sources and the follower gate, later half over earlier half, 8 samples
     - <= 1
     - 1.515e-07
     - 2.108e-07
     - 2.54e-07
     - 
     - transistors, core extracted
   * - S11, greatest over 3.1 to 4.8 GHz
     - <= -10 (stretch)
     - -8.467
     - -7.263
     - -6.072
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, tt
     - >= 10
     - 13.54
     - 13.54
     - 13.54
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ss_hot
     - >= 10
     - 13.4
     - 
     - 13.4
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ss_cold
     - >= 10
     - 13.8
     - 
     - 13.8
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz after calibration, ff_cold
     - >= 10
     - 14.52
     - 
     - 14.52
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, tt
     - printed (stretch)
     - 13.54
     - 13.54
     - 13.54
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_hot
     - printed (stretch)
     - 12.54
     - 
     - 12.54
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ss_cold
     - printed (stretch)
     - 12.95
     - 
     - 12.95
     - dB
     - transistors, core extracted
   * - S21 at 4 GHz, code fixed at mid-scale, ff_cold
     - printed (stretch)
     - 15.82
     - 
     - 15.82
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration, tt
     - >= 10
     - 13.46
     - 13.46
     - 13.46
     - dB
     - transistors, core extracted
   * - Gain at 4 GHz in one transient after start-up and calibration
     - >= 10
     - 13.33
     - 13.46
     - 14.4
     - dB
     - transistors, core extracted
   * - Supply power after calibration, typical, 1.8 V, 27 C
     - <= 20
     - 17.89
     - 17.89
     - 17.89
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
     - 914.8
     - 1020
     - 1148
     - mV
     - transistors, core extracted
   * - Model against transistors, S21 at 4 GHz
     - <= 0.5
     - 0.005146
     - 0.005146
     - 0.01077
     - dB
     - model, fitted to transistors
   * - Spurious-free dynamic range in 1 MHz, on the model
     - >= 60 (stretch)
     - 66.42
     - 66.79
     - 67.22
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
     - 1.194e-11
     - 1.614e-11
     - 1.875e-11
     - 
     - transistors, core extracted
   * - Follower sink current at the calibrated code, 8 samples
     - >= 4.3
     - 4.429
     - 4.548
     - 4.718
     - mA
     - transistors, core extracted
   * - Full-scale difference at the comparator inputs, fast devices at 85 C and 1.7 V
     - >= 300
     - 965.2
     - 
     - 965.2
     - mV
     - transistors, core extracted
   * - Phase margin of bias_ref's regulation loop, opened at MIA's gate
     - >= 45
     - 87.57
     - 87.93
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
     - 7.724
     - mA
     - pin_fault
   * - Calibrated code, at least 3 codes from either rail at every corner and mismatch sample, 8 samples
     - >= 3, <= 28
     - 8
     - 16.12
     - 22
     - 
     - transistors, core extracted
   * - Sigma of S21 at 4 GHz after calibration over the mismatch samples, 8 samples
     - <= 0.3
     - 0.1597
     - 0.1597
     - 0.1863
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
     - 13.34
     - 13.55
     - 14.44
     - dB
     - model, fitted to transistors
   * - S11, greatest over 3.1 to 4.8 GHz
     - <= -10
     - -8.467
     - -7.263
     - -6.072
     - dB
     - transistors, core extracted
   * - S22, greatest over 3.1 to 4.8 GHz
     - <= -10 (stretch)
     - -6.862
     - -6.119
     - -5.034
     - dB
     - transistors, core extracted
   * - NF, greatest over 3.1 to 4.8 GHz, with the core's wiring and gate resistance
     - <= 5.5
     - 3.752
     - 4.566
     - 5.4
     - dB
     - rf_resistance
   * - S21, least over 3.1 to 4.8 GHz after calibration, with the core's wiring and gate resistance
     - >= 10
     - 13.1
     - 13.45
     - 14.26
     - dB
     - rf_resistance
   * - S11, greatest over 3.1 to 4.8 GHz, with the core's wiring and gate resistance
     - <= -10
     - -8.25
     - -7.142
     - -5.993
     - dB
     - rf_resistance
   * - Chain power 2 us after done against the held-code operating point at the found code
     - <= 1
     - 0.02153
     - 0.09421
     - 0.2592
     - %
     - transistors, core extracted
   * - Supply power at tt, 2 us after done
     - <= 18
     - 17.89
     - 17.89
     - 17.89
     - mW
     - transistors, core extracted
   * - Least vds - vdsat over the saturated devices of gm_sense, both chop states, at the calibrated code
     - >= 50
     - 66.61
     - 90.74
     - 103
     - mV
     - transistors, core extracted
   * - Least vds - vdsat over the saturated devices of gm_sense, fast devices at 85 C and 1.7 V
     - >= 50
     - 59.23
     - 
     - 59.23
     - mV
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the corners, after calibration
     - <= 1.5
     - 
     - 
     - 1.116
     - dB
     - transistors, core extracted
   * - Spread of S21 at 4 GHz over the corners, code 16
     - printed
     - 
     - 
     - 3.287
     - dB
     - transistors, core extracted
