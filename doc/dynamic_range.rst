Dynamic range
=============

The figures below are the Verilog-A model's (``model/fillband_lna.va``), not the transistors'.
They were made by ``make dynamic-range`` (``fillband/dynamic_range.py``) at commit e43aa82 with uncommitted changes.
At each corner the model bench found the calibrated code with the RTL, simulated the transistors
at that code (lna_core extracted, the other blocks schematic) and fitted the model to them. The
fitted model was then swept in ngspice.

The model holds two pole pairs and a numerator fitted to S21 over 2.6 to 5.6 GHz with a pure delay
taken out, a white input noise voltage sized to the transistors' worst NF in the band, and a cubic
set from the transistors' point intercept at -33 dBm per tone. We measure on the model:

- the input noise floor in 1 MHz, the available noise power at 4 GHz from ``.noise`` with a 50 ohm
  source at the corner's temperature,
- the 1 dB compression point of a single tone at 4 GHz, swept from -40 to -18 dBm in 1 dB steps,
- the intercept of tones at 3.95 and 4.05 GHz, swept from -48 to -30 dBm per tone in 3 dB steps and
  fitted with ``measure.intercept`` on the worse side,
- the spurious-free dynamic range, two thirds of the span from the floor to the intercept.

Because the model's only nonlinearity is a cubic, its compression point lies 9.6 dB under its
intercept. The transistors' own compression was not simulated.

tt
--

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 16
   * - Pole pair 1 (GHz, Q)
     - 2.993, 1.47
   * - Pole pair 2 (GHz, Q)
     - 5.583, 3.06
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.579
   * - Cubic coefficient (1/V^2)
     - 119.6
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.33, 14.35
   * - NF, greatest in band, model and transistors (dB)
     - 4.34, 4.33
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.53
   * - Input noise floor in 1 MHz (dBm)
     - -109.59
   * - 1 dB compression point (dBm)
     - -19.13
   * - IIP3 from the sweep (dBm)
     - -9.64
   * - SFDR in 1 MHz (dB)
     - 66.63
   * - SFDR printed by the model bench (dB)
     - 66.55

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 20
   * - Pole pair 1 (GHz, Q)
     - 3.039, 1.44
   * - Pole pair 2 (GHz, Q)
     - 5.418, 3.51
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.673
   * - Cubic coefficient (1/V^2)
     - 114.5
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.79, 13.81
   * - NF, greatest in band, model and transistors (dB)
     - 5.21, 5.19
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.36
   * - Input noise floor in 1 MHz (dBm)
     - -108.48
   * - 1 dB compression point (dBm)
     - -18.94
   * - IIP3 from the sweep (dBm)
     - -9.46
   * - SFDR in 1 MHz (dB)
     - 66.01
   * - SFDR printed by the model bench (dB)
     - 65.93

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 19
   * - Pole pair 1 (GHz, Q)
     - 3.001, 1.47
   * - Pole pair 2 (GHz, Q)
     - 5.448, 3.46
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.547
   * - Cubic coefficient (1/V^2)
     - 132.8
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.19, 14.21
   * - NF, greatest in band, model and transistors (dB)
     - 4.03, 4.02
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -10.00
   * - Input noise floor in 1 MHz (dBm)
     - -110.17
   * - 1 dB compression point (dBm)
     - -19.60
   * - IIP3 from the sweep (dBm)
     - -10.12
   * - SFDR in 1 MHz (dB)
     - 66.70
   * - SFDR printed by the model bench (dB)
     - 66.61

ff_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 4
   * - Pole pair 1 (GHz, Q)
     - 2.964, 1.57
   * - Pole pair 2 (GHz, Q)
     - 5.787, 3.37
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.484
   * - Cubic coefficient (1/V^2)
     - 169.4
   * - S21 at 4 GHz, model and transistors (dB)
     - 15.04, 15.06
   * - NF, greatest in band, model and transistors (dB)
     - 3.42, 3.42
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -11.06
   * - Input noise floor in 1 MHz (dBm)
     - -110.81
   * - 1 dB compression point (dBm)
     - -20.65
   * - IIP3 from the sweep (dBm)
     - -11.22
   * - SFDR in 1 MHz (dB)
     - 66.39
   * - SFDR printed by the model bench (dB)
     - 66.28

The model bench reads its intercept from -33 and -27 dBm per tone, where the cubic already
compresses the tones a little, so its SFDR lies slightly under the one of the sweep.

.. image:: dynamic_range.png
