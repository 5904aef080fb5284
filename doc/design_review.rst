Design review
=============

The plan was reviewed before design work in three independent reads, each by hand calculation
and with no simulation. The eleven faults below were folded into the plan. A second reading of
the plan and the specification added the three cases R1 to R3. The table gives, for each, the
failing case, its severity, the fix, and the test or run that now covers it. "Later" marks a
part that is not built yet; its row stays in ``signoff/pending``.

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
       2.32 dB calibrated against 5.22 dB at code 16; the goal stays open.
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
       code. The chop works, but the code still spans 6 to 31 at tt over the samples from an
       error that the chop does not cancel (doc/failures.rst, open).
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
     - Chain bench (code away from both rails); the logic bench is later.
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
     - Row nf at four corners; the README gives the .noise contributions at tt.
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
