Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures
name the run that showed them. All are schematic runs unless the entry says otherwise.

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

Calibrated code spread over mismatch samples
   Over the 8 mismatch samples of the rf bench the code spanned 6 to 31 at tt. Operating points of
   the whole IP over the same seeds showed three causes. The output pfet mirror and the nfet mirror
   of gm_sense carried the whole replica current and were not exchanged by the chop (DR12). bias_ref's
   1:4 pair at 0.8/0.15 and 3.2/0.15 had offsets of up to 25 mV, so the DAC's input current ranged
   9.6 to 20.3 uA and the code followed it. And each single conversion had an error of about 14% of
   the sensed difference. The fixes are a full chop (the pfet outputs MP1 and MP2 and the nfet
   mirror MN1 and MN2 hard-wired in crossed pairs, so that each conversion uses the other diode), a
   sense voltage twice as large (n = 15, R_ext 1.87 kohm), long low-Vt mirrors of 960/1 um, and a
   1:8 reference pair of 10/0.5 and 80/0.5 um. The DAC's input now spreads 13.9 to 15.1 uA over the
   seeds. The rf bench at tt with 8 samples calibrates to codes 14 to 17 (sigma 1.0), with the
   plain and chopped conversions at 13 to 18.

Replica cascode in triode at 1.7 V
   With standard-Vt pfet diodes as the replica loads, ra sat one VSG (1.02 V) below a 1.7 V supply,
   so at ss_cold the replica cascode MCA had 78 mV across it against a knee of 121 mV (operating
   point of the whole IP at code 20). Its gm then fell with the supply, and ss_cold needed code 23
   at 1.7 V against 15 at 1.9 V. The loads MPA and MPB and the mirrors MP1 and MP2 are low-Vt
   pfets, which hold ra near 1.0 V at ss_cold, 1.7 V, and MCA 0.33 V from its drain to its source.

Switch to the pin dropped half a volt
   The first crossed outputs used 4 um pass gates to rext. Carrying the 0.48 mA difference at mid
   supply they dropped 0.5 V, and MP1's cascode kept only 0.25 V (operating point at tt). The
   gates to rext are 40 um on each side. The gates to the nfet diode carry gate current only and
   stay small.

DAC span short of the fast, hot crossing
   Holding the replica's gm needs 48 uA into Mb at ff_cold and 187 uA with fast devices at 85 C,
   1.7 V and high resistors, while the reference current moves the other way with the resistors.
   The DAC's input must then be multiplied by 3.2 at ff_cold and by 14 at that crossing (operating
   points at each corner, schematic). A DAC of the form K + code with K of 6 or more cannot cover
   both with three codes to spare. The unit array is two always-on units plus the binary units,
   each 2/9 of the input current, so mid-scale current is what it was and the span is 16.5.

Code read back as a missing vector
   The first calibrate deck that read each conversion's result set a vector named code before it
   measured v(code), and the measure failed (rf bench at tt). The conversions are measured first.

One raised cascode bias for gm_sense's pfet mirrors
   With one cascode bias for both pfet mirror branches, raised from net12, the cascode of the
   branch that carries the larger replica current and the mirror device of the other branch
   could not both keep 50 mV of vds - vdsat over the corners and the fast, 85 C, 1.7 V crossing
   (calib bench operating points at the calibrated code). There are now two biases, low and high,
   and the chop swaps which side takes which, so the side with the larger current always takes
   the lower one.

The fast, hot crossing lost sense headroom when M1 went to 4 um fingers
   With M1 and the replicas in 4 um fingers, the fast, 85 C, 1.7 V crossing calibrates to code 15
   rather than 29, and the high cascode bias left MPBC (or MPAC in the chopped state) at 47 mV of
   vds - vdsat, under the own row's 50 mV (calib bench at the crossing, schematic of gm_sense).
   The sum of the cascode's and the mirror device's margins is fixed by the mirror device's VSG,
   so only the bias can share it out. MPXH went from 3.9 to 4.5 um, which raises the high bias:
   the least margin was then 60 mV at both ss_hot and the crossing (calib bench). 5.0 um gave 60
   mV at the crossing but left MPB 55 mV at ss_hot. The crossing with resistors high needed more
   (see "Sense headroom at fast, 85 C, 1.7 V with resistors high" below).

Follower sink: four references tried for the fast, hot crossing
   The follower sink's reference was a VGS over res_high_po. It gave 4.58 mA at ss_hot and 5.93
   mA at ff_cold, so tt carried 0.8 mA above the 4.3 mA floor, and 4.03 mA at fast, 85 C, 1.7 V
   with the resistors 1% high (DR29).

   1. The VGS-over-R current, the beta multiplier's current, and a mix of the two: both fall to
      0.72 and 0.79 of tt at the crossing (operating points with the code held), so no mix holds.
   2. A larger MV (1.4/0.6) in the VGS-over-R branch: 0.76 of tt at the crossing, and 3% less at
      the slow corners.
   3. Prototypes of a reference from R_ext after calibration gave 4.35 and 4.33 mA at the
      crossing (rf bench at the crossing, schematic), with 4.52 to 4.64 mA over the four corners
      and about 18.0 mW at tt.
   4. The reference as built: after calibration an OTA forces a tap of MV's VGS onto the rext pin
      through MXR, so the pin current is that VGS over R_ext; MXF copies it into isf, MV is fed
      from the pin current, so its density follows R_ext and not res_high_po, and MXN adds a PTAT
      share of about 5% to the tap. MXC caps the current for a shorted pin. The sink holds 4.53 to
      4.55 mA over the four corners and 4.39 mA at the fast, 85 C, 1.7 V crossing with the
      resistors high (rf bench, core extracted; ``make crossings``, doc/crossings.rst), and
      17.89 mW at tt.

The sink reference's OTA moved the comparator's trip
   With the OTA's input pair (hvt pfet 80/2) on the rext pin, the comparator's trip at tt moved
   from -0.82 to -8.26 mV (calib bench, trip run), about a quarter of a code, while ss_hot,
   ss_cold and ff_cold stayed within 2 mV. An ideal buffer between the pin and the OTA's gate
   brought it back to -0.81 mV, so the cause was the OTA's 1.4 pF gate on the pin, which leaves
   the comparator's kickback unequal on its two inputs. MXI (nfet 4/0.15, on after done) now joins
   the OTA to the pin, and MXH holds the OTA's input at the tap during the calibration: -0.81 mV
   at tt and under 2.1 mV at every corner.

Sense headroom at fast, 85 C, 1.7 V with resistors high
   There the calibration ends at code 24, and with both cascode biases drawn from bias_ref's
   current MPA (MPB in the chopped state) kept 9 mV of vds - vdsat, against the design's own 50
   mV (``make crossings``, calib bench), while the same crossing with resistors low kept 60 mV.
   The sum of MPA's and MPAC's margins is set by MPA's VSG at its current, 143 mV there, so a low
   cascode bias about 40 mV lower would give each more than 50 mV; but bias_ref's current falls
   with high resistors while the replica's current rises with the code, so the bias moved the
   wrong way.

   1. MPXH 3.9 to 5.0 um moves only the share between ss_hot and the crossing with resistors low
      (4.5 um gave 60 mV at both, and 9 mV with resistors high).
   2. Both cascode-bias sinks (MNXB, MNXBH) fed from vb, the replica's own bias, at 1/0.15 and
      2/0.15, with a switch on cal_en (calib bench at the four corners and at the crossings). At
      1/0.15 every corner fell under 0 mV, since MPX's current halved; at 2/0.15 the crossing with
      resistors high gave 41 mV (MPAC), ff_cold 24 mV (MPA), and slow, cold, 1.9 V did not settle
      within the bench's 1 mV check. The vb copy alone overshoots at the one and undershoots at
      the other.
   3. Half of each sink from bias_ref (MNXB and MNXBH at 4/2) and half from vb (MNXV and MNXVH at
      1/0.15, switched by MNXS), with MPX 2.2 um and MPXH 4.1 um: at least 57 mV at every corner
      and crossing (calib bench; ``make crossings``). Kept.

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

IIP3 at ff_cold
   IIP3 held at tt, ss_hot and ss_cold (-9.81, -9.53 and -10.23 dBm in the whole sign-off run
   with the core extracted) but not at ff_cold, where the whole chain runs at code 4.

   1. A fixed floor current from bias_ref into M3's diode (40% of M3's current at tt, MP3 cut to
      49 um) and Ls3 raised from 2.49 to 3.4 nH gave -12.00 dBm on the schematic (linearity
      bench at ff_cold).
   2. With lna_core extracted the same design gave point intercepts of -12.44 dBm (upper IM3
      product) and -10.12 dBm (lower) at -33 dBm per tone, and the two-power fit was refused
      because the IM3 slope was 2.06 (whole sign-off run).
   3. A floor of 55% of M3's current at tt (MPF3 13 um, MP3 35 um) moved the upper intercept only
      to -12.25 dBm (linearity bench at ff_cold, core extracted), while tt fell from -9.81 to
      -10.14 dBm. It raised M3's current at ff_cold by only about 5%.
   4. A 100 MHz series trap (1 uH, 2.533 nF, 1 ohm, open at 4 GHz) at each of d1, g3, s3, x2, d3
      and the follower output in turn moved the upper point intercept by at most 0.1 dB, except
      at g3, where it fell by 1.2 dB, and a 45 ns settling time in place of 5 ns moved it by less
      than 0.1 dB (single two-tone runs at -33 dBm per tone, ff_cold, code 4, core extracted).
      So neither the difference tone at a bias node nor the start of the run was the cause.

   Runs of the linearity deck at -39, -33 and -27 dBm per tone then showed the cause. At ff_cold
   M1 sits 35 mV below threshold, so stage 1's IM3 at d1 is 10 dB worse than at tt. At -27 dBm
   the tone at g3 is 0.2 V, and M3, running on little more than its floor, is no longer cubic.
   Its IM3 cancels part of stage 1's lower product and adds to the upper one, which gives the
   slope of about 2. Stage-1 degeneration (Ls1 1.0 to 1.4 nH) raised the intercept but left the
   slope under 2.4 and cost 1 to 3 dB of gain. The lever was M3's own current at ff_cold.

   Fix: MPF3 22 um and MP3 37 um, so the fixed floor is a larger share of M3's current. M3's
   current at ff_cold rises by about half, while the reference into its diode at tt rises only
   3%. The linearity bench gave -11.06 dBm at ff_cold with IM3 slopes of 2.78 and 2.81, and
   -9.53 dBm at tt. The cost is 0.25 mW at tt (19.72 mW) and a gain spread over the corners of
   1.25 dB in place of 0.97 dB, since ff_cold's gain rises (rf and chain benches per corner, core
   extracted).

Input match detuned by the drawn core
   The third-order input network (Lpad at the pad, Lser, a MIM at the tap of the gate coil, Lg1)
   gave S11 of -10.8 to -11.5 dB at the four corners on the schematic of lna_core, but -6.1 to
   -8.5 dB with the core extracted (rf bench at each corner). M1's drawn capacitance moves the
   real part of the gate impedance away from 50 ohm over the band. Three attempts, with the
   specification's limits on NF and on the S21 spread held:

   1. A wider M1 with one series resonance (total inductance about 3.1 nH): the real part of the
      input never reached 50 ohm (at most 24.9 ohm), and at the planned current NF at ss_hot rose
      to 6.18 dB (schematic runs of stage 1).
   2. A second-order band-pass at the pad (a shunt Lpad ahead of the series resonance) did not
      hold -10 dB over the whole band with NF at ss_hot under 5.5 dB on the schematic of stage 1,
      so a third pole was added at the tap of the gate coil.
   3. The third-order network tuned on the schematic and re-tuned on a characterisation of the
      extracted core at each corner (S parameters and noise of stage 1 with the network as a
      two-port, searched over the four element values): S11 of -10 dB at every corner costs NF of
      about 6.3 dB at ss_hot, a network with -8.5 dB at worst costs 5.46 dB, and one with the
      better match raises ff_cold's gain so that the S21 spread at 4 GHz leaves 1.5 dB. 45 fF
      less at g1, an Ls1 of 1.1 nH or five codes more of M1 current gave 6.08 to 6.27 dB with the
      match at -10 dB.

   The schematic-tuned network is kept: with the core extracted S11 is -6.1 to -8.5 dB, a gain of
   1.3 to 3.6 dB on the single series resonance (-4.8 dB), and NF and the spread hold. The own
   row input_match and the stretch row s11 stay in signoff/pending with these figures.

The match MIM slowed g1's settling at ss_cold
   The 0.62 pF MIM at the tap of the gate coil sits on g1's bias filter through Lg1, and at
   ss_cold g1 had not settled within the calibration's two-period hold of each trial code, so
   the code moved (rf bench at ss_cold). RF1 was halved (43 um of res_high_po).

4 um fingers moved the ff_cold code
   Taking M1 and the replicas from 5 um to 4 um fingers (so that the gate poly is contacted at
   both ends of a shorter finger) changed the replica's width bin in the kit's model, and the
   calibrated code at ff_cold rose from 4 to 9, with the fast, hot crossing from 29 to 15 (rf
   and calib benches). Both lie inside code_range's margin, so the DAC was kept.

S21 spread with a floor and finger change in stage 2
   While the follower sink still spread over the corners, the better-matched networks left a
   spread of S21 at 4 GHz of 1.8 to 1.9 dB on the schematic. A larger share of M3's floor
   current (MPF3 11 um, MP3 45 um) gave 1.835 dB and M3 and MB3 in 4 um fingers 1.90 dB (rf
   bench at the four corners, schematic), so neither was kept.

Gain at 4 GHz fell with temperature at the fast corner
   The calibrated S21 at 4 GHz spread 1.89 dB over the crossings of 1.7 and 1.9 V with -20 and
   85 C for each process, against 1.12 dB over the four corners: 14.66 dB with fast devices at
   -20 C and 1.7 V (code 12) and 12.77 dB at 85 C and 1.7 V (code 15). From cold to hot at 1.7 V
   the fast process lost 1.89 dB, typical 0.73 dB and slow 0.40 dB. The node ratios at 4 GHz put
   0.83 dB of the fast process's loss in stage 2 and 0.85 dB in the follower, while the
   calibrated stage 1 held within 0.5 dB. At fast and cold every fixed-current device sits near
   threshold, where gm/Id is highest and falls fastest with temperature: the follower's gm fell
   from 58.9 to 43.0 mS at the same 4.45 mA. In stage 2 only about 0.25 dB of the loss followed
   M3's and M4's gm; with their gm restored by extra current at 85 C it still lost 0.66 dB,
   at the split of M3's current between MX2 and M4's source. Runs: the code found by operating
   points at each trial code in both chop states, then an AC run at 4 GHz, core extracted, which
   gave the rf bench's code and S21 at 4 GHz at the corners where both ran.

   1. Stage 2 from the code alone (bias_ref's floor removed, MP3 64 um): 1.78 dB, and IIP3 at
      ff_cold fell from -10.62 to -11.24 dBm (linearity bench). Not kept.
   2. The follower sink as the larger of its R_ext reference and a copy of the calibrated
      current (a current-mode rectifier in sf_buffer feeding a second sink device): with the
      knee at 0.9 of tt's current tt drew 0.27 mA more, over the power row, and with the knee at
      1.12 of tt the spread was 1.80 dB, since the fast, hot corner at 1.9 V calibrates to a low
      code and got little of the boost, and the second device loaded the output. A follower of
      150 or 250 um in place of 200 um lost 0.89 and 0.83 dB from cold to hot against 0.85 dB.
      Not kept.
   3. A temperature tilt in the calibration target, kept. During calibration MPV in bias_ref
      sources 0.6 of V_ref's current from the beta multiplier's vp, so n rises with vp's current
      against isense's, by about 16% from 27 to 85 C and falls 11% at -20 C, with little process
      or resistor corner in that ratio. The calibrated gm, and with it stage 1's gain, then rises
      with temperature and makes up what stage 2 and the follower lose. The codes move by up to
      five at the hot, fast crossing with resistors high, which railed the rf_resistance bench
      there, so the DAC's outputs into vb and ib3 are 1.25 times larger (MPB 80 um, MP3 46 um),
      and MNX is 1.5 um long, which gave MN1 and MN2 back their 50 mV of headroom at that
      crossing. The spread over every crossing and tt fell to 1.20 dB (whole sign-off run).
      The DAC was first widened through its input diode MUD (4.5 to 4 um), which gave the same
      nominal steps but 1.3% more current at tt's code and 18.01 mW there, over the 18 mW row
      (operating point at the found code, core extracted), so the output mirrors were scaled
      instead.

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

Ringdown read at the filter's edge
   The FFT high-pass of the ringdown measurement mirrored the record at its end, which leaves a
   kink there. In every run the later half's peak fell on the window's last point, so ring_ratio
   equalled ring_tail (9.4e-4 at tt), while the ringing itself was about 1e-6 of the kick. The
   high-pass is now a zero-phase Butterworth with odd padding, and the kick run goes 2 ns past the
   10 ns window as a guard that neither figure reads. ring_ratio at tt fell to 2.1e-7 (rf bench,
   schematic). A test with a fast ring under a slow settling tail fails on the old code.

Bias loop opened at MPR's gate read a phase margin of 418 degrees
   Opening bias_ref's regulation loop at MPR's gate left CC and RZ from ob to d closed, which with
   the OTA forms a local positive loop, so the phase rose with frequency (bias_loop bench at
   ss_cold). Every path of the loop passes MIA's gate, and the loop is now opened there: 87.7 to
   88.5 degrees at the four corners.

The chain bench's tone rectified in the gain stages
   With the chain's 4 GHz tone at -30 dBm, the supply power read 2 us after done was 1% above the
   held-code operating point at tt: the tone's rectified current in the gain stages adds to the
   supply current (chain bench against benches/held_power.sp). The tone is -40 dBm.

The chain bench read the bias while it settled
   Power and gain were read 5 to 35 ns after done, while the gate filters of M1 and M3 still
   settled from the last trial codes (DR27): 19.72 mW and 14.54 dB at tt against 18.97 mW at the
   held-code operating point. The chain bench now reads them in a window that starts 2 us after
   done and checks the power against the held-code operating point at the found code.

Layout
------

Ripple and noise rose with the drawn core
   With lna_core extracted (capacitance only) the rf bench at tt gave a ripple of 2.13 dB and an
   NF of 4.32 dB, against 1.55 and 3.81 dB on the schematic, at code 19. Most of it is M1's own
   drawn capacitance: the 24 units of the matched row carry 50 fF from drain to source (strips
   and tracks) and 6.5 fF from drain to gate. Moving M1's drain track to the top of the row cut
   the drain-source part to 42 fF but raised the drain-gate part to 11 fF near the gate tracks,
   and the ripple rose to 2.38 dB (2.70 dB in the worst of 8 mismatch samples). With the drain at
   the bottom and the source above the replicas the figures fell back only to 2.16 and 4.35 dB.
   The first order (s1 and x1 on the two lowest tracks) was kept. The ripple row still held at
   tt (limit 2.5 dB), with at most 2.42 dB over the 8 samples. With stage 2 on MX2 and 2 nH gate
   coils the ripple with the core extracted is 0.65 to 1.09 dB over the corners (whole sign-off
   run), and NF is 4.36 dB at tt and 5.21 dB at ss_hot.

A gate contact at one end of each finger
   At L = 0.15 um the kit's generator gives each finger one gate contact, at alternate ends, so a
   5 um finger of M1 had about 536 ohm and the 48 fingers 11.2 ohm, with contacts at 152 ohm a
   cut in series (DR24). The redrawn core flattens each RF device and lays a poly bar across
   both ends of its fingers with two rows of contacts under a metal 1 bar, so every finger is
   contacted at both ends (fillband/resistance.py gives each device's figure).

Metal on M1's drain strips
   A metal 1 link joining a unit's two gate bars beside M1's drain strips costs gate-drain
   capacitance, and metal 2 along the whole of M1's outer gate bars cost g1 about 4 fF, mostly to
   the drain strips (extracted core). M1's outer bars are fed from the ends of the block in metal
   3, and only the replica's units carry the link.

Wide-metal spacing at the dummies
   A metal 1 cover over a dummy wider than 3 um falls under the kit's wide-metal spacing rule and
   failed DRC (signoff run signoff/lna_core.toml). Each cover stays under 3 um.

Open
----

Input match
   See "Input match detuned by the drawn core" above: S11 is -6.1 to -8.5 dB with the core
   extracted, listed in ``signoff/pending`` as input_match with its three attempts.

Fast devices at 85 C and 1.9 V
   Run first by ``make crossings`` on this design: gm_sense keeps 49.7 mV of vds - vdsat (MPAC)
   against the design's 50 mV, 48.7 mV before the V_ref share (calib bench), and the calib
   bench's trip run reads a comparator offset of -28.2 mV with V_ref at 1.057 V, also at code 11,
   where that crossing calibrates. The cause of the offset is not found. Both are listed in
   ``signoff/pending``.
