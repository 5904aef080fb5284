Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures
name the run that showed them. All are schematic runs.

Bias and calibration
--------------------

Full scale at ff_cold fell below code 0
   With the beta-multiplier core at L = 2 um, its gm tracked a long device while the replica is
   a 0.15 um device, so the crossing code at ff_cold fell below code 0 (block runs of bias_ref,
   bias_dac and gm_sense with a stand-in replica). The core now runs at the replica's length and
   current density (MN1 0.8/0.15, MN2 3.2/0.15), and the crossing moved inside the range.

V_ref pumped by comparator kickback
   A 29-unit V_ref string of about 67 kohm was pushed about 10 mV by a train of strobes, close to
   an LSB (calib bench, trip run). The V_ref leg now takes five times the sense current into six
   units (about 14 kohm, n = 30), so V_ref recovers from each kick as fast as the pin does. The
   trip offset is now under 2 mV at every corner, against an LSB of 10 to 17 mV.

Follower sink under 4.3 mA at ss_cold
   With a sink ratio of 48 the follower sink gave 4.29 mA at ss_cold with isf at 90 uA, under the
   4.3 mA that the plan needs (operating point of lna_amp with ideal bias). M6 now has 49 fingers.
   isf itself comes from a VGS over res_high_po branch, so it does not fall at cold (95 uA at
   ss_cold, 108 uA at ff_cold).

Codes at the rail with the first external resistor
   The first R_ext was chosen against a 60 um stand-in replica. The drawn replica is 75 um, so
   gm_r·R_ext rose and the calibrated code sat at 0 or 1 at most corners (rf bench, whole sign-off
   run on the first RF path). R_ext was re-centred from the calib bench's crossings to 3.48 kohm,
   which puts the crossing at codes 12 to 25 over the four corners and 30 at ff, 85 C, 1.7 V.
   Once the RF path was retuned with a 240 um M1, it was re-centred again to 3.74 kohm; the whole
   sign-off run then calibrates the four corners to codes 2 to 24.

RF path
-------

Follower output resistance negative near 7 GHz
   The follower driven from an inductive stage-2 load showed a negative output resistance near
   7 GHz and K below 1, unless the stage-2 tank resonates in band. A 0.48 pF MIM at d3 fixes it.

Stage-2 transformer did not damp its load
   With no capacitance at x2 the stage-2 transformer feedback left the load undamped, and with
   the coupling positive stage 2 nearly oscillated. The coupling is negative (Lsc wound x to s,
   Ld wound vdd to d) and a 0.58 pF MIM sits at x2.

Gate-coil damping through a poly resistor of 10 kohm
   A res_high_po of 10 kohm in series with the CG gate coil removed the gate coil's effect and
   cost most of stage 1's gain. The damping is tens to about 120 ohm of res_generic_po.

Stage-2 gain followed the MIM corner
   With a 1.18 pF MIM at x2 the calibrated S21 at 4 GHz spread 2.32 dB over the corners, and at tt
   the MIM's high and low corners alone gave 14.5 and 16.6 dB (small-signal runs with the code held
   at 20). The MIM shunts M3's current away from the Lsc2 loop, so the gain goes nearly as 1/C at
   x2. A stronger k2, another Lsc2, a larger or smaller MIM and a res_generic_po in series with it
   all left 1.4 dB or more between the MIM corners, or raised the ripple over 2.5 dB. The x2
   capacitance is now the gate oxide of MX2 (nfet, gate on vdd, source and drain on x2), which
   moves by -4% to +3% over the corners. The MIM corners at tt now give 15.7 and 15.6 dB.

IIP3 at ff_cold with a current floor alone
   Half of M3's current from bias_ref's VGS-over-R loop raised IIP3 at ff_cold only to -13.17 dBm
   (linearity bench, ff_cold), and a larger share did not help (-13.15 dBm at 80%) but moved the
   ff_cold gain up. The limit had become the gain ahead of the follower, so Ls3 went from 2.49 to
   3.4 nH. The floor stays at about half of M3's current at tt.

Follower sink reference mixed with the beta multiplier
   Both the VGS-over-R current and the beta multiplier's current fall with fast devices, 85 C,
   1.7 V and high resistors (0.72 and 0.79 of tt, operating points with the code held), so no mix
   of the two holds that crossing. A larger MV (1.4/0.6) moved it only to 0.76 and cost 3% at
   the slow corners.

Benches
-------

NF of 92 dB
   The first rf run read NF as 92 dB because ngspice's ``inoise_spectrum`` is a density in
   V/sqrt(Hz) and the NF code expects V^2/Hz. The rf bench now squares it.

No Touchstone file from wrs2p
   ngspice 45's ``wrs2p`` writes nothing unless the vector ``Rbase`` is set first; the
   small-signal deck sets it to 50.

A slow tail at the comparator that was the bench's own ramp
   The calib bench's trip current ramp also ran during the full-scale run, which read as a slow
   settling tail of the sense path (about 4 mV per microsecond). The ramp now runs only in the
   trip run. At ss_cold the bias still needs about 2 us after the supply ramp to settle within
   1 mV at the comparator, so the full-scale run holds each code for 2 us.

A reference that never started read as unsettled
   The start-up bench's settling check divided each run's drift by its own current, so a
   reference that stayed off (pA) read as unsettled rather than as a ratio near 0. Drift is now
   taken against the forced-on current.

Open
----

Calibrated code spread over mismatch samples
   Over the 8 mismatch samples of the rf bench the calibrated code spans 5 to 26 at tt and 0 to
   23 at ff_cold (whole sign-off run on the first RF path, R_ext 3.48 kohm). The chop works:
   in samples 1, 2 and 5 at tt the plain conversion gave 13, 7 and 21 and the averaged code 20,
   12 and 26 (calibrate deck of each sample rerun with the code printed when chop rises). But a
   common error that the chop does not cancel remains, as large as 15 codes in sample 3, where
   both conversions gave 5. Its cause is not isolated yet. The suspects are gm_sense's
   short-channel (L = 0.15 um) pfet and nfet mirrors, which carry the whole replica current
   while the sensed difference is about a third of it. K, |delta|, ringdown and ring_tail still
   hold in every sample.

Code spread across corners
   The corners calibrate to codes 2 (ff_cold) to 24 (ss_cold), and fast devices at 85 C and
   1.7 V reach the top code, 31. With stage 2 on a gate-oxide capacitor and a current floor under
   M3, the calibrated S21 at 4 GHz spreads 1.45 dB and IIP3 at ff_cold is -12.00 dBm (rf and
   linearity benches at the four corners). Both sit on their limits and trade through the floor's
   share of M3's current.

Follower sink at fast, 85 C, 1.7 V with resistors high
   The sink falls to 3.8 mA there (rf bench at the crossing). The VGS-over-R current, the beta
   multiplier and a VGS over a larger device all fall to 0.72 to 0.79 of tt at that point, since
   res_high_po is 14% high and 3% higher again at 85 C, and a bandgap-style current would still
   fall to about 0.85. Holding 4.3 mA would take about 5.7 mA at tt, over the 20 mW budget.
