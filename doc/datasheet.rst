fillband-lna datasheet
======================

fillband-lna is a 3.1 to 4.8 GHz low-noise amplifier on SKY130 for the receive channel of an
impulse-radar presence sensor. It gives 13 to 15 dB of flat gain into 50 ohm from 1.7 to 1.9 V
and -20 to 85 C. Two nfet_01v8 cascode stages use pole converging: a gate coil on each
common-gate device pulls the second pole pair toward the first, and negative drain-source
transformer feedback on that device flattens the two peaks. A source follower drives the output.

At start-up the IP calibrates its own bias against an external 1% resistor. A 5-bit
successive-approximation search sets the bias DAC so that the gm of a replica of the input device,
sensed on R_ext, equals a ratio of on-chip resistors. The ratio is tilted with temperature by
two on-chip currents, so that stage 1 makes up the gain that stage 2 and the follower, whose
currents the calibration does not trim in full, lose when hot. What is left of the gain's
spread over process, supply and temperature is given under Gain spread.

.. code-block:: text

                 vdd                    vdd                    vdd
                  |                      |                      |
               Ld1 (k1) Lgc1          Ld2 (k2) Lgc2             |
                  |    \  |              |    \  |              |
    rf_in -Cin- Lg1 -- M1/M2 cascode -Cc- M3/M4 cascode -- M5 follower -Cout- rf_out
                        |                      |                |
                       Ls1                    Ls3             M6 sink
                        |
          VB (Mb) <-- bias_dac 2.5(2 + code)/4.5 <-- bias_ref (beta multiplier, start-up)
            |
     replica pair Mra/Mrb -- gm_sense (chopped) -- rext pin -- R_ext to vss
                                 |                    |
                               V_ref ---------- comparator (StrongARM, SR latch)
                                                      |
                                  sar_cal (20 MHz) --> code[4:0], done, cal_error

The analog part is the SPICE subcircuit ``fillband_lna`` (``spice/fillband_lna.sp``) and the
calibration logic is ``sar_cal`` (``rtl/sar_cal.sv``). A behavioural model of the calibrated
amplifier is ``model/fillband_lna.va`` (Verilog-A, compiled with OpenVAF).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, 50 ohm source. A 2.37 nH shunt coil of the input network sits at the pin, so
       the pin is a DC short to vss and must not be driven with a DC level; the 7.2 pF coupling
       capacitor follows it. About 150 fF of pad and ESD load.
   * - rf_out
     - output
     - RF output into 50 ohm, AC-coupled on chip (7.2 pF), 1 kohm to vss on chip.
   * - rext
     - analog
     - External resistor to vss, 1.87 kohm 1%. At most 2 pF of pad and board. During the
       calibration the sense path drives it; after done the IP holds it at a tap of a diode's
       VGS, and the pin current sets the follower's sink current.
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V.
   * - clk
     - input
     - Calibration clock, 20 MHz. Must run from the release of rst_n until done rises.
   * - rst_n
     - input
     - Asynchronous reset, active low. A rising edge starts one calibration.
   * - code[4:0]
     - output
     - Calibrated DAC code, held after done.
   * - done
     - output
     - High once the calibration has ended. Held until the next reset.
   * - cal_error
     - output
     - High with done when a conversion ended at a rail (code 0 or 31). The calibration should
       then be run again after a reset, once the supply and R_ext are good.

Inside the IP, sar_cal's outputs reach the analog blocks through sky130_fd_sc_hd__buf_2 cells
(the ``*_l`` pins of ``fillband_lna``), and the comparator's decision ``q`` comes back the same
way.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Range
     - Corners used
   * - Supply vdd
     - 1.7 to 1.9 V
     - 1.7 V slow, 1.8 V typical, 1.9 V fast
   * - Junction temperature
     - -20 to 85 C
     - 85 C and -20 C slow, 27 C typical, -20 C fast
   * - R_ext
     - 1.87 kohm, 1%
     - 1% high at the slow corners, 1% low at the fast one
   * - Clock during calibration
     - 20 MHz
     -
   * - RF source and load
     - 50 ohm
     -

The four sign-off corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C) and
ff_cold (1.9 V, -20 C), with resistors and capacitors high at the slow corners and low at the fast
one. S21 at 4 GHz is also a sign-off row at every other crossing of the supply and temperature
ends for each process (Gain spread). ``doc/crossings.rst`` records the shortest benches at those
crossings and at two with the passives crossed against the transistors.

Calibration
-----------

The calibration runs once after each reset, on the 20 MHz clock.

#. rst_n is released. On the first rising clock edge sar_cal raises cal_en, which turns on the
   replica pair, the sense path and the comparator.
#. sar_cal waits 16 periods (800 ns) for V_ref and the pin to settle.
#. The plain conversion tries each bit from the MSB. Each trial code is held for two periods, so
   that R_ext with its pad and board capacitance settles, and the comparator is then strobed once
   (cmp_clk high for one period). A high decision clears the trial bit.
#. The chopped conversion repeats the search with chop high. Chop exchanges the two replica
   devices and also which pair of the mirror branches feeds the pin, so every matched pair that
   carries the replica current enters the two results with opposite signs.
#. The code becomes the mean of the two results, rounded up. done rises, cal_en falls and the
   replica, sense path and comparator turn off. cal_error rises with done if either result was
   0 or 31.

done rises on the 47th rising clock edge after the release of rst_n, about 2.35 us at 20 MHz. The
amplifier is biased from the start and carries the RF path during the calibration, but its gain
is only the calibrated one once done is high. The bias then settles from the last trial codes
through the gate filters of M1 and M3, and the follower sink moves onto its R_ext reference: the
gain at 4 GHz holds within 0.1 dB of its settled value from 0.19 to 0.30 us after done, and
the power settles within 1% of the held-code operating point by 2 us after done (chain bench,
core extracted, four corners).

Use
~~~

- rst_n must be released only once the supply is within its range and the clock runs. A
  calibration during the supply ramp finds no trip and ends at code 31 (finding DR22 of
  ``doc/design_review.rst``). cal_error shows this case, and also an open (code 0) or shorted
  (code 31) R_ext.
- The clock must run until done. With the clock stopped mid-search, sar_cal stays at a trial code
  with cal_en high, and the replica and sense path keep drawing current (about 25 mW at tt,
  finding DR23).
- After done, R_ext also sets the follower's sink current. A pin shorted to vss gives a sink of
  5.6 to 7.7 mA and 22.2 to 34.8 mW over the four corners, and an open pin turns the sink off,
  so the output carries no signal (pin_fault bench, code held at 31 and 0, where such a pin
  calibrates). Both cases end the calibration with cal_error.
- On cal_error, the system should reset and calibrate again. A second run in the same conditions
  lands on the same code, so a lasting cal_error points at the supply, the clock or R_ext.

Choosing R_ext
~~~~~~~~~~~~~~

The loop sets the replica's gm so that gm times R_ext equals a ratio of on-chip resistors, which
rises with temperature by design (Gain spread). R_ext
therefore sets the gain: a larger R_ext gives a smaller gm and a lower code. The design is
centred for 1.87 kohm, where the code lands at 5 to 22 over the corners and mismatch samples
against a range of 0 to 31. The sign-off corners take R_ext 1% high at the slow corners and 1%
low at the fast one. Use a 1% part with a low temperature coefficient (thin film), since
the gain follows R_ext's drift after the calibration, and so does the follower's sink current
(about as R_ext^-1.12, from bias_ref's sizing notes). Keep the rext pin's total capacitance
under 2 pF, because each trial allows two clock periods for the pin to settle. Any other value
of R_ext is outside what was verified.

Electrical characteristics
--------------------------

The table is made by ``fillband/datasheet.py`` from the whole sign-off run named in it. Least
and greatest are taken over the four corners and, for rows with mismatch samples, over the 8
samples of each corner. The tt column is the typical corner (its nominal run, or the mean of its
samples for rows judged on samples only). Source says what was simulated: the transistors with
lna_core extracted from its layout (capacitance only) and the other blocks from their schematics
with junction areas and estimated wire loads; the Verilog-A model; the RTL in Icarus; or the
routed layout of sar_cal from the OpenROAD flow.

.. include:: datasheet_figures.rst

Curves
------

Every curve below is from the same whole sign-off run, with lna_core extracted, and each
picture names it.

.. image:: datasheet_gain_noise.png

.. image:: datasheet_match.png

.. image:: datasheet_stability.png

.. image:: datasheet_two_tone.png

The two-tone picture shows the fundamental and the larger IM3 product at the linearity bench's
two input powers, with lines of slope 1 and 3 through the lower point. The model's swept
record over a wider power range is in ``doc/dynamic_range.rst``.

.. image:: datasheet_code.png

.. image:: layout.png

Gain spread
-----------

The specification's limit of 1.5 dB on the spread of the calibrated gain at 4 GHz applies over
every corner of the supply and temperature ranges. The calibration holds it within 1.20 dB over
the 13 points of the table below (tt, and every crossing of 1.7 and 1.9 V with -20 and 85 C for
each process, with resistors, capacitors and R_ext paired with the process as at the sign-off
corners), from 13.02 dB with fast devices at 85 C and 1.7 V to 14.22 dB at ff_cold. Over the four
sign-off corners alone it is 0.91 dB (13.31 to 14.22 dB). With the code fixed at mid-scale (16)
those four corners spread 2.96 dB, from 13.32 dB at ss_hot to 16.28 dB at ff_cold.

The calibration holds the replica's gm, and so stage 1's. Stage 2 takes part of its current
from a floor that no code moves, and the follower's sink is referred to R_ext, so their gain
falls with temperature, most with fast devices, which run near threshold when cold. The
calibration's target therefore rises with temperature (V_ref's string is fed partly from the beta
multiplier), so that stage 1 makes up that loss. The fast corner still gives the highest and the
lowest point, 1.20 dB apart.

.. include:: datasheet_ranges.rst

Over mismatch, each corner was run with 8 fixed-seed samples. The calibration finds its code
again in every sample, so what is left is the mismatch that the replica does not share with the
amplifier.

.. include:: datasheet_spread.rst

The calibrated code stays within 5 to 22 over every corner and sample, at least 5
codes from either rail (the code picture above).

Open items
----------

- S11 is -8.5 to -6.1 dB in the band over the four corners (-6.12 dB at ff_cold), against the
  specification's stretch goal and the design's own row of -10 dB. The input network is of
  third order (a shunt coil at the pad, a series coil, a MIM at the tap of the gate coil and the
  gate coil) and gives -10.8 to -11.5 dB with lna_core simulated from its schematic; M1's drawn
  capacitance detunes it. On the extracted core, -10 dB at every corner would cost NF of about
  6.3 dB at ss_hot, over the 5.5 dB limit (``doc/failures.rst``).
- S22 is -6.9 to -5.0 dB over the four corners, against a stretch goal of -10 dB.
- With resistance: lna_core's gate and wiring resistance, computed from its layout script
  (``fillband/resistance.py``), is simulated only in the ``rf_resistance`` bench, not in the
  other benches. The extraction is capacitance only. There, NF at ss_hot is 5.21 dB against
  5.5 dB.
- The model's only nonlinearity is a cubic, so its 1 dB compression point lies 9.6 dB under its
  intercept by construction. The transistors' own compression was not simulated.
- The coils are lumped models with Q = 8 at 4 GHz and the pads are 150 fF estimates. Only
  lna_core is drawn and extracted (capacitance only). The other blocks are simulated from their
  schematics with estimated wire loads.
- The start-up has no guard of its own (``doc/design_review.rst``, DR32): rst_n must follow a good
  supply.
- With fast devices at 85 C and 1.9 V (resistors low), a crossing inside the operating range,
  gm_sense keeps 49.7 mV of vds - vdsat against the design's own 50 mV, and the calib bench's
  trip run reads a comparator offset of -28.2 mV, against -2.9 to +0.3 mV elsewhere; the cause
  is not found. The calibration there still lands on the code that an ideal comparison gives
  (``doc/crossings.rst``).
