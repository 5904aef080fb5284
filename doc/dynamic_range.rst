Dynamic range
=============

The figures below are the Verilog-A model's (``model/fillband_lna.va``), not the transistors'.
They were made by ``make dynamic-range`` (``fillband/dynamic_range.py``) at commit 09d4e1f.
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
     - 2.908, 2.06
   * - Pole pair 2 (GHz, Q)
     - 5.432, 3.72
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.578
   * - Cubic coefficient (1/V^2)
     - 110.2
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.55, 13.54
   * - NF, greatest in band, model and transistors (dB)
     - 4.34, 4.33
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.19
   * - Input noise floor in 1 MHz (dBm)
     - -109.58
   * - 1 dB compression point (dBm)
     - -18.79
   * - IIP3 from the sweep (dBm)
     - -9.29
   * - SFDR in 1 MHz (dB)
     - 66.86
   * - SFDR printed by the model bench (dB)
     - 66.79

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 21
   * - Pole pair 1 (GHz, Q)
     - 2.883, 1.96
   * - Pole pair 2 (GHz, Q)
     - 5.280, 4.07
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.661
   * - Cubic coefficient (1/V^2)
     - 99.0
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.41, 13.40
   * - NF, greatest in band, model and transistors (dB)
     - 5.10, 5.10
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -8.76
   * - Input noise floor in 1 MHz (dBm)
     - -108.57
   * - 1 dB compression point (dBm)
     - -18.33
   * - IIP3 from the sweep (dBm)
     - -8.84
   * - SFDR in 1 MHz (dB)
     - 66.48
   * - SFDR printed by the model bench (dB)
     - 66.42

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 21
   * - Pole pair 1 (GHz, Q)
     - 2.860, 2.03
   * - Pole pair 2 (GHz, Q)
     - 5.295, 4.02
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.537
   * - Cubic coefficient (1/V^2)
     - 110.6
   * - S21 at 4 GHz, model and transistors (dB)
     - 13.82, 13.80
   * - NF, greatest in band, model and transistors (dB)
     - 3.94, 3.93
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -9.23
   * - Input noise floor in 1 MHz (dBm)
     - -110.27
   * - 1 dB compression point (dBm)
     - -18.81
   * - IIP3 from the sweep (dBm)
     - -9.33
   * - SFDR in 1 MHz (dB)
     - 67.29
   * - SFDR printed by the model bench (dB)
     - 67.22

ff_cold
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Calibrated code
     - 9
   * - Pole pair 1 (GHz, Q)
     - 2.917, 2.38
   * - Pole pair 2 (GHz, Q)
     - 5.610, 4.16
   * - Input noise voltage (nV/sqrt(Hz))
     - 0.490
   * - Cubic coefficient (1/V^2)
     - 141.6
   * - S21 at 4 GHz, model and transistors (dB)
     - 14.52, 14.52
   * - NF, greatest in band, model and transistors (dB)
     - 3.48, 3.48
   * - Point intercept of the transistors at -33 dBm (dBm)
     - -10.32
   * - Input noise floor in 1 MHz (dBm)
     - -110.75
   * - 1 dB compression point (dBm)
     - -19.87
   * - IIP3 from the sweep (dBm)
     - -10.45
   * - SFDR in 1 MHz (dB)
     - 66.87
   * - SFDR printed by the model bench (dB)
     - 66.77

The model bench reads its intercept from -33 and -27 dBm per tone, where the cubic already
compresses the tones a little, so its SFDR lies slightly under the one of the sweep.

.. image:: dynamic_range.png
