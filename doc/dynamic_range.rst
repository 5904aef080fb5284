Dynamic range
=============

The figures below are the Verilog-A model's (``model/fillband_lna.va``), not the transistors'.
They were made by ``make dynamic-range`` (``fillband/dynamic_range.py``) at commit 036e306.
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
     - 12
   * - Pole pair 1 (GHz, Q)
     - 2.915, 2.04
   * - Pole pair 2 (GHz, Q)
     - 5.431, 3.71
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.582
   * - Cubic coefficient (1/V^2)
     - 111.0
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.44, 13.43
   * - NF, greatest in band, model and transistors (dB)
     - 4.38, 4.36
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.22
   * - Input noise floor in 1 MHz (dBm)
     - -109.54
   * - 1 dB compression point (dBm)
     - -18.82
   * - IIP3 from the sweep (dBm)
     - -9.32
   * - SFDR in 1 MHz (dB)
     - 66.82
   * - SFDR printed by the model bench (dB)
     - 66.74

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 19
   * - Pole pair 1 (GHz, Q)
     - 2.875, 1.98
   * - Pole pair 2 (GHz, Q)
     - 5.276, 4.05
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.642
   * - Cubic coefficient (1/V^2)
     - 102.5
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.81, 13.81
   * - NF, greatest in band, model and transistors (dB)
     - 4.93, 4.93
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -8.90
   * - Input noise floor in 1 MHz (dBm)
     - -108.73
   * - 1 dB compression point (dBm)
     - -18.49
   * - IIP3 from the sweep (dBm)
     - -8.99
   * - SFDR in 1 MHz (dB)
     - 66.49
   * - SFDR printed by the model bench (dB)
     - 66.42

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 14
   * - Pole pair 1 (GHz, Q)
     - 2.876, 1.98
   * - Pole pair 2 (GHz, Q)
     - 5.296, 4.00
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.556
   * - Cubic coefficient (1/V^2)
     - 110.3
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.31, 13.31
   * - NF, greatest in band, model and transistors (dB)
     - 4.12, 4.12
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.22
   * - Input noise floor in 1 MHz (dBm)
     - -110.07
   * - 1 dB compression point (dBm)
     - -18.80
   * - IIP3 from the sweep (dBm)
     - -9.32
   * - SFDR in 1 MHz (dB)
     - 67.17
   * - SFDR printed by the model bench (dB)
     - 67.09

ff_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 6
   * - Pole pair 1 (GHz, Q)
     - 2.924, 2.35
   * - Pole pair 2 (GHz, Q)
     - 5.604, 4.22
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.498
   * - Cubic coefficient (1/V^2)
     - 140.8
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.22, 14.22
   * - NF, greatest in band, model and transistors (dB)
     - 3.56, 3.56
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -10.29
   * - Input noise floor in 1 MHz (dBm)
     - -110.66
   * - 1 dB compression point (dBm)
     - -19.84
   * - IIP3 from the sweep (dBm)
     - -10.42
   * - SFDR in 1 MHz (dB)
     - 66.83
   * - SFDR printed by the model bench (dB)
     - 66.73

The model bench reads its intercept from -33 and -27 dBm per tone, where the cubic already
compresses the tones a little, so its SFDR lies slightly under the one of the sweep.

.. image:: dynamic_range.png
