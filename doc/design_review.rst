Design review
=============

The plan was reviewed before design work in three independent reads, each by hand calculation
and with no simulation. The eleven faults below were folded into the plan. A second reading of
the plan and the specification added the three cases R1 to R3. The table gives, for each, the
failing case, its severity, the fix, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Each stage's flat gain set by a res_high_po shunt carrying most of the load conductance makes
       S21 follow the poly spread squared once gm is pinned to R_ext, about 4.6 dB of spread.
     - high
     - Gain level set by coil loss (Q = 8) and transformer feedback. No poly shunt across a
       gain-stage load (share 0%, see the README).
     - Rows s21_4g_* and the goal s21_4g_spread_db at four corners (rf bench). The spread is
       1.25 dB calibrated against 4.53 dB at code 16 (DR14 and DR15 below).
   * - DR2
     - With gm following I^0.5 the full-scale swing at the comparator falls to 165 to 235 mV at
       ss_cold, and the code rails at ss_hot.
     - high
     - DAC spans (16 + code)/32. Difference current mirrored into R_ext to vss. Sense current
       derived so that n·ΔV does not fall at cold.
     - Row cal_fullscale at four corners (calib bench, 372 to 451 mV); rf and chain print the
       code (2 to 24 over the corners).
   * - DR3
     - The replica pair's own threshold mismatch is several LSB at 1/16 of M1.
     - high
     - Each replica is 1/4 of M1 and sar_cal averages a plain and a chopped conversion.
     - Rows k_factor, delta and ringdown run 8 mismatch samples at each corner and print the
       code. The common error that the first chop left is closed by DR12 and R4 below.
   * - DR4
     - Comparator kickback on an unbypassed V_ref tap lands the code 5 to 19 LSB high.
     - high
     - V_ref carries a 2 pF MIM and settles before the first bit.
     - calib bench prints trip_offset_mv with the transistor comparator (under 1.2 mV at the
       four corners, LSB 10 to 17 mV); row power at tt (19.1 mW).
   * - DR5
     - nfet DAC units pull current from the node that the diode Mb also pulls from, so VB falls to 0 V.
     - high
     - bias_dac ends in a long-channel pfet mirror that sources into Mb.
     - Row chain_typical (any gain at all needs VB).
   * - DR6
     - The CG gate coil can give the M2 source a negative conductance that resonates near 10 GHz
       while K at the ports still reads above 1.
     - high
     - Each CG gate coil is damped by a series resistor.
     - Row ringdown, and the project's own row ring_tail (R1), at every corner and sample.
   * - DR7
     - A comparator on the free-running clock reads each bit too early or at its reset level.
     - medium
     - sar_cal strobes the comparator once per bit after a two-period hold; an SR latch holds q.
     - Chain bench (code away from both rails); row logic_bench checks one strobe per bit after
       the two-period hold at every clock edge.
   * - DR8
     - IIP3 budgeted on the follower alone; at ff_cold the follower current follows a low code.
     - medium
     - Cascade budget; stage 2 degenerated on its own diode; follower sink from the uncalibrated
       reference.
     - Row iip3 at four corners (linearity bench); own row follower_sink (R2).
   * - DR9
     - The noise budget left out the stage-1 load and M1's real width.
     - medium
     - No gate-source MIM; stage 1 carries most of the gain.
     - Row nf at four corners. The README gives the .noise contributions at tt.
   * - DR10
     - Ls1's DC drop runs M1 below the replica's current density; sense string current mismatch
       flows into VB.
     - low
     - Replica sources carry a resistor scaled to Ls1's DC resistance; the string is fed by a
       matched source and sink.
     - Operating point of lna_amp with the replica gates at VB on the first RF pass (replica
       current 1.4% under M1/4); rf and chain both calibrate to code 20 at tt.
   * - DR11
     - Two-tone transients over 80 ns make linearity 15 to 22 CPU minutes.
     - low
     - Two input powers with a slope check and a 25 ns record.
     - CPU time per bench from the CI log, in the README.
   * - R1
     - A steady oscillation fills both halves of the ringdown window alike, so ring_ratio near 1
       can pass its bound.
     - high
     - The rf bench also gives ring_tail, the ringing in the last tenth of the window over the
       first half's peak.
     - Own row ring_tail (at most 0.01) at every corner and sample; test
       test_steady_oscillation_fails_the_tail_bound.
   * - R2
     - A beta-multiplier current falls at ss_cold, so a sink mirrored from it drops below 4.3 mA.
     - medium
     - The follower bias current is derived from a VGS over res_high_po branch.
     - Own row follower_sink at four corners (4.59 mA least, at ss_hot and ss_cold).
   * - R3
     - At fast, 85 C and 1.7 V the sense voltages leave the pfet mirror's compliance.
     - medium
     - Sense current derived from VGS over res_high_po.
     - Own row cal_fullscale_fast_hot (ff, 85 C, 1.7 V): 305 mV. The code there reaches the
       top, 31, which is listed in doc/failures.rst.

Review of the first landing
---------------------------

The first landing, measured on transistors at the four corners, was read again as a design review
(DR12 to DR23). The changed plan for the sense path, the DAC, stage 2 and the follower sink was
then given with the specification to one more reviewer, who had no part in it and worked concrete
cases by hand and with eight short schematic runs. Its four faults are R4 to R7. Figures in the
last column come from the whole sign-off run of ``signoff/fillband.toml`` with lna_core
extracted (capacitance only), on the commit that added them, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - The calibration's common error: the output pfet mirror and the nfet mirror carry the whole
       replica current and the chop does not exchange them, so the averaged code has 4.7 codes of
       sigma (6 to 31 over 8 samples at tt).
     - high
     - Full chop: the pfet and nfet mirror branches are hard-wired in crossed pairs and chop
       exchanges which pair feeds the pin and which is the diode, so every mirror term changes sign
       between the conversions. Sense voltage doubled, mirrors at L = 1 um.
     - Own row code_range (3 to 28, 8 samples, four corners): codes 4 to 23. The rf bench prints
       code_plain and code_chopped.
   * - DR13
     - The DAC span (16 + code)/32 is too narrow: codes 2 to 24 over the corners, and fast devices
       at 85 C and 1.7 V rail at 31 with 261 mV of full scale.
     - high
     - DAC law 2 (2 + code)/4.5 of the input, a span of 16.5, with R_ext 1.87 kohm. The beta
       multiplier's pair is 1:8 at 10/0.5 and 80/0.5, so the reference spreads less over mismatch.
     - Rows code_range and cal_fullscale (949 to 1013 mV), own row cal_fullscale_fast_hot (831 mV);
       doc/crossings.rst.
   * - DR14
     - The calibrated S21 at 4 GHz spreads 2.32 dB, mostly from stage 2's MIM at x2, which
       calibration cannot see.
     - high
     - CX2 becomes MX2, a gate-oxide capacitor (nfet 220/0.5 with its gate on vdd) that moves -4%
       to +3% over the corners, where a MIM moves 11%.
     - Goal s21_4g_spread_db: 1.25 dB with the core extracted (0.97 dB before the DR15 fix).
   * - DR15
     - IIP3 at ff_cold is -14.47 dBm because M3's current follows the low code.
     - high
     - A fixed floor current from bias_ref into M3's diode, Ls3 3.4 nH. The floor (MPF3 22 um)
       carries the larger share of M3's current and the DAC's copy (MP3 37 um) the smaller, so
       M3's current at ff_cold is about half as large again as with MPF3 9 um and MP3 49 um.
     - Row iip3: -9.53 to -11.06 dBm over the four corners, -11.06 at ff_cold with IM3 slopes
       of 2.8 (doc/failures.rst has the four attempts before this fix).
   * - DR16
     - The follower sink falls under 4.3 mA with fast devices, high resistors and 85 C, and in
       ss_cold samples, because its diode is 2/0.15 against a 98/0.15 sink.
     - high
     - Sink mirror 300/0.5 against 10/0.5 (ratio 30), MV four times the area, sink 5.05 mA at tt.
     - Own row follower_sink (least 4.58 mA at the four corners). The crossing of fast, 85 C, 1.7
       V, resistors high still gives under 4.3 mA; listed in signoff/pending.
   * - DR17
     - The input match is one series resonance, so S11 is -4 dB at 3.1 GHz.
     - medium
     - None yet. A second-order input network was not tried, because NF at ss_hot has only 0.3 dB
       of margin with the core extracted.
     - Stretch row s11 (-4.8 dB, printed).
   * - DR18
     - The 1 nH CG gate coil pulls the second pole pair only from 6.87 to 6.52 GHz; 4 nH
       oscillates.
     - medium
     - Both gate coils are 2 nH. With 2.5 nH the least K fell to 52 in held-code runs.
     - Rows ringdown and ring_tail at every corner and sample; make poles (doc/poles.rst).
   * - DR19
     - The ringdown figures read the high-pass filter's own edge at the window's last point, so
       ring_ratio equals ring_tail in every run.
     - medium
     - Zero-phase Butterworth high-pass with odd padding, and a 2 ns guard run past the window and
       left out of both figures.
     - Tests of a decaying, a growing and a settling ring of known ratio, and a window without its
       guard; rows ringdown (at most 2.5e-7) and ring_tail.
   * - DR20
     - bias_ref's regulation loop is a feedback amplifier with no shown stability.
     - medium
     - Loop bench opens the loop at MIA's gate, where every path of the loop passes, with a coil
       and a capacitor.
     - Own row bias_loop_margin, at least 45 degrees at four corners: 87.6 to 88.5 degrees.
   * - DR21
     - No leaf schematic holds a wire.
     - low
     - Every leaf schematic (lna_core, sf_buffer, bias_ref, bias_dac, gm_sense and the comparator)
       is drawn with wires for local nets and labels for ports and supplies.
     - make netlists: each redrawn schematic gives the same devices and connections as before, and
       the comparator's netlist is byte-identical. The calib bench at tt gives the same figures.
   * - DR22
     - A calibration before the supply is up, or with R_ext open or shorted, ends at a rail with
       done high and nothing to tell.
     - medium
     - sar_cal raises cal_error with done when the plain or the chopped pass ends at code 0 or
       31. The datasheet states that rst_n must follow a good supply, and that the system resets
       and reruns on cal_error.
     - Row logic_bench (every threshold from below code 0 to above 31 with both offset signs, and
       a comparator stuck at either level, in Icarus): 0 failures. Own row cal_error_open (chain
       with R_ext open, every corner): the flag is raised. Own row cal_error_clear: no flag with
       R_ext in place.
   * - DR23
     - With the clock stopped mid-search the replica and sense path stay on (24.6 mW at tt).
     - low
     - The datasheet states that the clock must run until done. No logic can time out without its
       clock, so nothing else changes.
     - doc/datasheet.rst. Row logic_reset: rst_n asserted in the settling wait, mid-conversion, in
       the chopped pass and after done leaves no output unknown, and a rerun gives the same code.
   * - R4
     - (Review of the changed plan.) The uncalibrated reference itself spreads: over 30 seeds at a
       fixed code the replica current ranged 0.45 to 1.42 of nominal, from bias_ref's 0.8/0.15 MN1.
     - high
     - The beta multiplier's pair is 1:8 at 10/0.5 and 80/0.5, about 40 times the gate area. The
       DAC input now spreads 13.9 to 15.1 uA over the tt samples, against 9.6 to 20.3 uA.
     - Row code_range over 8 samples at every corner.
   * - R5
     - (Review of the changed plan.) The chop leaves each single conversion's error as it was, so a
       conversion can clip at a rail and the average is then wrong.
     - high
     - Sense voltage doubled and the mirrors moved to L = 1 um with more area; each conversion
       lands within 2 to 3 codes of the average.
     - rf bench prints code_plain and code_chopped over 8 samples at every corner; calibration.py
       refuses a code that is not their rounded mean.
   * - R6
     - (Review of the changed plan.) S21 moves about 0.11 dB per 1% of x2 capacitance whatever that
       capacitance is made of; removing CX2 oscillates.
     - high
     - The capacitance at x2 is kept, as a gate-oxide capacitor that does not follow the MIM
       corner.
     - Goal s21_4g_spread_db and rows k_factor and delta over 8 samples.
   * - R7
     - (Review of the changed plan.) A sink reference mixing the VGS-over-R current and the beta
       multiplier does not hold, since both fall with high resistance.
     - medium
     - Not mixed. The sink mirror was sized for matching, and the crossing that still misses is
       listed.
     - Own row follower_sink; doc/crossings.rst.

Review of the third landing
---------------------------

The third landing, signed off with lna_core extracted with capacitance only, was read again as a
design review (DR24 to DR32). Before the core was redrawn and the input network chosen, the
changed plan for stage 1 and the layout was written down in a few lines (M1 and the replicas in a
centre-fed common-centroid block with gate bars at both ends of every finger, wiring resistance
computed from the layout script, a wider M1 on a lower-Q series resonance or a band-pass input)
and given with the specification to one more reviewer, who had no part in it and tried to break
it with concrete cases, worked by calculation and with short schematic runs. Its six findings
are R8 to R13. Figures in the last column come from the whole sign-off run of ``signoff/fillband.toml``
with lna_core extracted (capacitance only) on the commit that added them, unless the entry says
otherwise; "with resistance" means the ``rf_resistance`` bench, which puts the gate and wiring
resistance of ``fillband/resistance.py`` in series at the extracted core's RF devices.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR24
     - M1's 48 fingers of 5 um had one gate contact each, at alternate ends: about 11.2 ohm of
       poly in series with the input, which no simulation held, since nfet_01v8 has no gate
       resistance. With it NF at ss_hot was 6.02 dB.
     - high
     - Every RF device is flattened and gets a poly bar across both ends of its fingers with two
       rows of contacts; M1 and the replicas in 4 um fingers. ``fillband/resistance.py`` computes
       each device's gate resistance from the layout script's sizes and the kit's sheet and
       contact resistances: M1 2.83 ohm, M2 7.66, M3 8.17, M4 9.92, MRA and MRB 11.6 ohm.
     - Own rows nf_resistance (5.40 dB at ss_hot, limit 5.5), s21_resistance (13.10 dB) and
       input_match_resistance at four corners (bench rf_resistance); tests/test_resistance.py.
   * - DR25
     - The matched row's g1, s1, x1 and replica tracks, 88 um of narrow metal 2 fed from one end,
       took NF at ss_hot to 7.21 dB and moved the code, since the replica's source track carried
       a quarter of M1's current on the same width. Magic's RC extraction writes resistors of
       1e7 to 3e8 ohm on vss and the CG gate nets.
     - high
     - M1 and the replica pair in a two-row block fed from its centre: g1, s1 and x1 leave in
       metal 4 from the middle, the replica's source links are sized so that its source
       resistance times its width equals M1's. Wiring resistance of every RF net from
       ``fillband/resistance.py`` (g1 0.40, s1 0.71, x1 0.79, sa and sb 2.83 ohm and the rest in
       the README). The RC netlist was read once more for the redrawn core and is still not
       used: a 'tool:' row in ``signoff/pending`` says what it holds.
     - Bench rf_resistance and its own rows; the codes with resistance lie within 1 to 3 codes of
       those without.
   * - DR26
     - About 26 fF of replica tracks landed on g1, costing 0.29 dB of NF at ss_hot, and A and B
       were not symmetric about g1 and x1.
     - medium
     - g1 runs in the channel between the two rows and narrows over the replica, where a metal 1
       shield on its own substrate tap lies between it and the replica's inner gate bars. A and
       B are mirror images about the channel.
     - Extracted core (``signoff run signoff/lna_core.toml``): the largest replica coupling to g1
       is 0.84 fF (vbp and vbm); x1 to sa and sb 1.33 and 1.32 fF. Row nf.
   * - DR27
     - The chain bench read power and gain 5 to 35 ns after done, while the gate filters still
       settled.
     - medium
     - The chain bench reads both in a window from 2 us after done and runs
       ``benches/held_power.sp`` at the found code; it also times when the gain holds within
       0.1 dB of its settled value.
     - Own row power_settled (at most 1%); rows chain and power. The datasheet gives the time.
   * - DR28
     - gm_sense's pfet cascodes ran out of headroom (MP1C in triode at ss_hot, three devices
       under -30 mV at the fast, 85 C, 1.7 V crossing), and the rext pass gate dropped 180 mV.
     - medium
     - Two cascode biases, low and high, swapped by the chop so that the side with the larger
       current takes the lower; wider cascodes; a low-Vt pfet alone as the pin switch. Half of
       each bias's current is a copy of the replica's bias from vb, so the biases follow the
       calibrated current and hold with resistors high as well as low at the crossing.
     - The calib bench prints the least vds - vdsat over both chop states; own rows
       sense_headroom (four corners) and sense_headroom_fast_hot; ``make crossings`` prints it
       at each crossing (doc/crossings.rst).
   * - DR29
     - The follower sink's VGS-over-R reference spread from 4.58 to 5.93 mA, so tt carried 0.8 mA
       above the floor, and fell to 4.03 mA at the fast, hot crossing.
     - medium
     - After calibration the sink is referred to R_ext: an OTA forces a tap of MV's VGS onto the
       rext pin, the pin current is copied into isf, and MV is fed from the pin current so that
       its density follows R_ext. A cap on the copy bounds a shorted pin. The OTA reaches the pin
       through a switch that is open during the calibration, so it does not load the comparator.
     - Row follower_sink over 8 samples at four corners (4.53 to 4.55 mA, least sample 4.43
       mA); own rows power_tt_settled (17.89 mW), sink_loop_margin and sink_short_pin; 4.39 mA
       at the fast, hot crossing with resistors high (doc/crossings.rst).
   * - DR30
     - The input was matched at one frequency: S11 -4.8 dB at every corner.
     - medium
     - A third-order input network: a shunt coil at the pad, a series coil, a 0.62 pF MIM at the
       tap of the gate coil and Lg1 4.5 nH, with M1 kept at 240 um. On the schematic it gives
       -10.8 to -11.5 dB; with the core extracted -6.1 to -8.5 dB. Three attempts and the
       analysis of what -10 dB would cost are in doc/failures.rst.
     - Own row input_match and stretch row s11, both listed in ``signoff/pending`` with their
       best figures; S22 printed (stretch row s22).
   * - DR31
     - RD2 and RD4 damp the CG gate coils without counting M2's and M4's own gate poly.
     - low
     - RD2 and RD4 widened (3.3 to 4.11 um and 2.04 to 2.44 um) by the CG devices' distributed
       gate poly, 4.9 and 6.7 ohm. With the contacts and bars, ``fillband/resistance.py`` gives M2
       7.66 and M4 9.92 ohm, so each gate path now damps about 3 ohm more than RD2 or RD4 did
       alone.
     - Rows k_factor, delta, ringdown and ring_tail over 8 samples at four corners; row nf.
   * - DR32
     - The start-up has no guard of its own: a reset released before the reference is up ends
       at code 31 with cal_error, and a stopped clock holds a trial code with no flag.
     - low
     - Not built in this landing: a reference-good signal holding sar_cal in its settling wait
       comes with the low-power mode.
     - None yet; listed in ``signoff/pending`` as start_guard.
   * - R8
     - (Review of the changed plan.) A wider M1 on one series resonance of about 3.1 nH never
       presents 50 ohm: the real part of the input reaches at most 24.9 ohm.
     - high
     - No wider M1; the band-pass network of DR30 keeps M1 at 240 um.
     - Rows input_match and nf.
   * - R9
     - (Review of the changed plan.) A wider M1 at the planned current lowers its current
       density, and NF at ss_hot rises to 6.18 dB.
     - high
     - M1 kept at 240 um and 12 uA/um at tt.
     - Rows nf and nf_resistance.
   * - R10
     - (Review of the changed plan.) The kit's generator contacts each finger at one end only,
       alternately, and a licon is about 152 ohm a cut, so a gate figure that counts poly alone
       is several times too low.
     - medium
     - Gate bars with two rows of contacts at both ends of every RF finger; the resistance
       module counts every contact and via by its cuts.
     - tests/test_resistance.py; bench rf_resistance.
   * - R11
     - (Review of the changed plan.) 18 mW at tt needs the follower sink at 4.59 mA or less there.
     - medium
     - Sink referred to R_ext (DR29).
     - Own row power_tt_settled; row follower_sink.
   * - R12
     - (Review of the changed plan.) A resistance run with a poly-only figure, or only at the four
       corners, would miss the contacts and the hot, fast crossing, where the code moves most.
     - medium
     - The module counts contacts and vias; ``make crossings`` runs rf_resistance at each
       crossing.
     - Bench rf_resistance; doc/crossings.rst.
   * - R13
     - (Review of the changed plan.) A common-centroid block fed from its centre needs M1's units
       in a multiple of four and each replica's units centred on M1, or the centroid and the
       centre feed part.
     - low
     - Two rows of equal 3-finger units: M1 20 units, each replica 5, with dummies at the ends,
       MRA in the middle of the lower row and MRB mirrored in the upper.
     - lna_core.toml: LVS, the replica gm row and the planted fault
       (replica strips on M1's bars, caught by LVS).
   * - G1
     - S21 at 4 GHz spread 1.89 dB over the supply and temperature crossings; fast devices
       lost 1.89 dB when hot.
     - medium
     - V_ref partly fed from the beta multiplier: the calibrated gm rises when hot.
     - Goal s21_4g_spread_ranges_db: 1.20 dB.
