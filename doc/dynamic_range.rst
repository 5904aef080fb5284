Dynamic range
=============

The figures below are the Verilog-A model's (``model/fillband_lna.va``), not the transistors'.
They were made by ``make dynamic-range`` (``fillband/dynamic_range.py``) at commit c2eef19.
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
     - 3.046, 1.44
   * - Pole pair 2 (GHz, Q)
     - 5.584, 2.99
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.582
   * - Cubic coefficient (1/V^2)
     - 127.7
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.26, 14.28
   * - NF, greatest in band, model and transistors (dB)
     - 4.37, 4.36
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.81
   * - Input noise floor in 1 MHz (dBm)
     - -109.56
   * - 1 dB compression point (dBm)
     - -19.44
   * - IIP3 from the sweep (dBm)
     - -9.93
   * - SFDR in 1 MHz (dB)
     - 66.42
   * - SFDR printed by the model bench (dB)
     - 66.33

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 20
   * - Pole pair 1 (GHz, Q)
     - 3.066, 1.44
   * - Pole pair 2 (GHz, Q)
     - 5.416, 3.46
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.674
   * - Cubic coefficient (1/V^2)
     - 116.3
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.76, 13.78
   * - NF, greatest in band, model and transistors (dB)
     - 5.23, 5.21
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.43
   * - Input noise floor in 1 MHz (dBm)
     - -108.46
   * - 1 dB compression point (dBm)
     - -19.00
   * - IIP3 from the sweep (dBm)
     - -9.53
   * - SFDR in 1 MHz (dB)
     - 65.95
   * - SFDR printed by the model bench (dB)
     - 65.88

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 19
   * - Pole pair 1 (GHz, Q)
     - 3.060, 1.46
   * - Pole pair 2 (GHz, Q)
     - 5.443, 3.37
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.550
   * - Cubic coefficient (1/V^2)
     - 140.1
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.11, 14.14
   * - NF, greatest in band, model and transistors (dB)
     - 4.07, 4.05
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -10.23
   * - Input noise floor in 1 MHz (dBm)
     - -110.14
   * - 1 dB compression point (dBm)
     - -19.82
   * - IIP3 from the sweep (dBm)
     - -10.36
   * - SFDR in 1 MHz (dB)
     - 66.52
   * - SFDR printed by the model bench (dB)
     - 66.43

ff_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 4
   * - Pole pair 1 (GHz, Q)
     - 3.155, 1.43
   * - Pole pair 2 (GHz, Q)
     - 5.789, 3.04
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.492
   * - Cubic coefficient (1/V^2)
     - 234.1
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.73, 14.75
   * - NF, greatest in band, model and transistors (dB)
     - 3.52, 3.50
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -12.44
   * - Input noise floor in 1 MHz (dBm)
     - -110.73
   * - 1 dB compression point (dBm)
     - -22.01
   * - IIP3 from the sweep (dBm)
     - -12.67
   * - SFDR in 1 MHz (dB)
     - 65.37
   * - SFDR printed by the model bench (dB)
     - 65.21

The model bench reads its intercept from -33 and -27 dBm per tone, where the cubic already
compresses the tones a little, so its SFDR lies slightly under the one of the sweep.

.. image:: dynamic_range.png
