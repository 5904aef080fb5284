# fillband-lna

fillband-lna is a 3.1 to 4.8 GHz low-noise amplifier on SKY130 for the receive channel of an
impulse-radar presence sensor. Two nfet_01v8 cascode stages use pole converging: a gate coil on
each common-gate device pulls the second pole pair toward the first, and negative drain-source
transformer feedback on that device flattens the two peaks. A source follower drives 50 ohm. At
start-up a successive-approximation loop sets the bias so that a replica's gm times an external
1% resistor equals a ratio of on-chip resistors, tilted with temperature by a ratio of two
on-chip currents, so that the gain of the whole chain holds over process, supply and temperature.

```
                       vdd                    vdd                    vdd
                        |                      |                      |
                     Ld1 (k1) Lgc1          Ld2 (k2) Lgc2             |
                        |    \  |              |    \  |              |
 rf_in -Cin- Lser -+- Lg1 -- M1/M2 cascode --Cc-- M3/M4 cascode -- M5 follower --Cout-- rf_out
   |               |            |                       |               |
  Lpad             Cm          Ls1                     Ls3            M6 sink <-- isf (R_ext)
                                |
          VB (Mb) <-- bias_dac 2.5(2 + code)/4.5 <-- bias_ref (beta multiplier, start-up)
            |
   replica pair Mra/Mrb -- gm_sense -- rext pin (R_ext to vss)
                              |                  |
                            V_ref ------ comparator (StrongARM + SR latch)
                                                 |
                                   sar_cal (SystemVerilog, 20 MHz) --> code[4:0]
```

The input is matched by a third-order network: a shunt coil Lpad at the pad, the coupling
capacitor, a series coil Lser, a 0.62 pF MIM Cm at the tap, and the gate coil Lg1 with Ls1 and
M1's gate. The follower sink's current is referred to R_ext once the calibration has ended: an
OTA in bias_ref forces a tap of a diode's VGS onto the rext pin, and the pin current is copied
into the sink's mirror.

The calibration sets gm_r·R_ext = V_ref/ΔV, where ΔV is the gate split of the replica pair and
V_ref the comparator's threshold, both on res_high_po strings. ΔV is set by the sense current
from bias_ref's VGS-over-R loop. V_ref's string takes 0.4 of its current from a copy of the same
current and, during the calibration only, 0.6 from the beta multiplier (MPV in bias_ref). The
beta multiplier's current rises about 16% against the sense current from 27 to 85 C and falls
11% at -20 C, with little process or resistor corner in that ratio, so the calibrated gm rises
with temperature. Stage 2 and the follower run on currents that the code trims only in part or
not at all, and their gain falls when hot, most with fast devices, which sit near threshold when
cold. Stage 1's extra gain when hot makes that up.

The coils and transformers are lumped models with Q = 8 at 4 GHz
(`spice/coils.sp`). Leaf cells are xschem schematics in `xschem/`, netlisted into
`build/xschem/` by the Makefile. The levels above them are hand-written SPICE in `spice/`. The calibration logic is `rtl/sar_cal.sv`; in every
transistor run it is the RTL itself, run by Icarus through ngspice's d_cosim, and every digital
pin crosses into the analog blocks through a kit standard cell (sky130_fd_sc_hd__buf_2).

## Running it

Two commands do all the set-up and the two main jobs on a fresh machine with the EDA tools of
this project (ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenVAF, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`):

```
make chain     # the whole circuit at typical: start-up, calibration by the RTL, a 4 GHz tone
make test      # the tests of the measurement code
```

Both install the Python packages of `requirements.txt` first and build the netlists, the RTL and
the core's layout and compile the Verilog-A model. `make signoff` runs the whole sign-off,
`make poles` the pole study of stage 1, `make crossings` the record of `doc/crossings.rst`,
`make dynamic-range` the model's record of `doc/dynamic_range.rst`, `make flow` the OpenROAD
flow of the calibration logic, and `make datasheet-figures` the pictures and the table of
`doc/datasheet.rst` from the last whole sign-off run. `.ci/run` is what CI runs: it installs
what it uses, builds, runs `make test`, runs `signoff run` whole on every configuration in
`signoff/` (`fillband.toml` for the IP, `lna_core.toml` for the drawn core) and prints the open
items of `signoff/pending`.

`signoff` is a tool that the project needs and does not contain. It judges every row of the
specification from the benches of this project. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Packages: numpy, scipy, scikit-rf, matplotlib and pytest from PyPI, for Python 3.11. No
substitute was needed.

## Blocks

| Cell | Kind | Ports |
|---|---|---|
| lna_core | xschem | g1 s1 x1 s2 g2c d1 g3 s3 x2 s4 g4c d3 vb ib3 vc vbp vbm ra rb vdd vss |
| sf_buffer | xschem | in out isf vdd vss |
| bias_ref | xschem | idac isf isense ifloor ivref rext cal_en vdd vss |
| bias_dac | xschem | iin code4 code3 code2 code1 code0 vb ib3 vdd vss |
| gm_sense | xschem | vb vbp vbm ra rb rext vref isense chop cal_en vdd vss |
| comparator | xschem | inp inn clk cal_en q vdd vss |
| coils | SPICE | rf_in nin gm1 g1 s1 x1 s2 d1 g2c s3 x2 s4 d3 g4c vc vdd vss |
| lna_amp | SPICE | rf_in rf_out vb ib3 isf vbp vbm ra rb vdd vss |
| logic_io | SPICE | the kit buffers between the logic and the analog blocks |
| fillband_lna | SPICE | rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l .. code0_l q_l vdd vss |
| sar_cal | SystemVerilog | clk rst_n cmp code[4:0] done cal_en cmp_clk chop cal_error |

The pins ending in `_l` are the logic side of the kit buffers. `rext` takes the external 1%
resistor to ground; the benches use 1.87 kohm with 2 pF of pad and board (`benches/board.sp`).

The calibration runs on a 20 MHz clock. After `rst_n` rises, `sar_cal` raises `cal_en`, waits
16 periods for V_ref, then tries each bit from the MSB, holding each trial for two periods before
one strobe of the comparator. A second conversion runs with `chop` high, which exchanges the two
replica devices and also which pfet and nfet mirror branch feeds the pin and which is the diode,
so every matched pair that carries the replica current enters the two codes with opposite
signs. The two codes are averaged, rounding up. The DAC gives 2.5(2 + code)/4.5 of its input
current into vb (a span of 16.5 from code 0 to 31, mid-scale at code 16). `done` rises on the 47th clock edge after the reset and
`cal_en` falls, which turns off the replica, the sense string and the comparator. `cal_error`
rises with `done` when the plain or the chopped conversion ended at code 0 or 31, which a
calibration before the supply is good, or with R_ext open or shorted, gives. The system then
resets and calibrates again. `doc/datasheet.rst` gives the pins, the sequence and the rules of
use.

## Results

All figures below come from one whole sign-off run of `signoff/fillband.toml` on the design of
this commit (`.ci/run` on a clean clone at commit 42ea278, after which only records, their generators and `signoff/pending` changed; the
run that also made the datasheet's figures). lna_core
is simulated extracted from its layout (capacitance only); the other blocks are simulated from
their xschem netlists with junction areas and estimated wire loads, so the sign-off tool labels
the rows "schematic". The rows "with resistance" come from the `rf_resistance` bench, which adds
the core's gate and wiring resistance of the layout section below in series at its RF devices.
Coils are lumped with Q = 8 at 4 GHz. S21, ripple, NF, S11, K and |delta| are after calibration
by the RTL at the code shown. Rows with 8 mismatch samples give the worst sample. The model rows
are the Verilog-A model fitted at each corner from that corner's transistor runs.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Calibrated code (plain, chopped) | rf | 12 (12, 12) | 19 (19, 19) | 14 (14, 14) | 6 (6, 6) |  |
| Code over 8 samples | rf | 11 to 13 | 17 to 22 | 13 to 15 | 5 to 6 | 3 to 28 |
| S21 in band, least (dB) | rf | 13.43 | 13.77 | 13.26 | 14.11 | >= 10 |
| Ripple (dB) | rf | 0.79 | 1.30 | 1.34 | 1.33 | <= 2.5 |
| NF, greatest in band (dB) | rf | 4.36 | 4.93 | 4.12 | 3.56 | <= 5.5 |
| S11, greatest in band (dB) | rf | -7.29 | -8.36 | -8.54 | -6.12 | <= -10 (own row and stretch) |
| S22, greatest in band (dB) | rf | -6.10 | -6.89 | -5.88 | -5.01 | <= -10 (stretch) |
| K, least 0.1 to 20 GHz, 8 samples | rf | 110.5 | 99.6 | 118.7 | 84.9 | > 1 |
| abs(delta), greatest, 8 samples | rf | 0.671 | 0.681 | 0.677 | 0.660 | < 1 |
| Ring ratio after a kick, 8 samples | rf | 2.1e-07 | 2.5e-07 | 2.4e-07 | 1.7e-07 | <= 1 |
| Ring tail, 8 samples | rf | 1.7e-11 | 2.0e-11 | 1.8e-11 | 1.3e-11 | <= 0.01 |
| S21 at 4 GHz (dB) | rf | 13.43 | 13.81 | 13.31 | 14.22 | >= 10, spread <= 1.5 |
| S21 at 4 GHz over 8 samples (dB) | rf | 13.38 to 13.82 | 13.78 to 14.26 | 13.30 to 13.71 | 13.98 to 14.42 |  |
| Sigma of S21 at 4 GHz, 8 samples (dB) | rf | 0.15 | 0.16 | 0.15 | 0.16 | <= 0.3 |
| S21 at 4 GHz, code 16 (dB) | rf | 14.23 | 13.32 | 13.73 | 16.28 | printed |
| Follower sink (mA) | rf | 4.53 | 4.55 | 4.55 | 4.55 | >= 4.3 |
| Follower sink, least of 8 samples (mA) | rf | 4.48 | 4.52 | 4.50 | 4.49 | >= 4.3 |
| Code with resistance | rf_resistance | 13 | 21 | 16 | 6 |  |
| S21 in band, least, with resistance (dB) | rf_resistance | 13.23 | 13.62 | 13.23 | 13.72 | >= 10 |
| NF, greatest in band, with resistance (dB) | rf_resistance | 4.64 | 5.21 | 4.33 | 3.91 | <= 5.5 |
| S11, greatest in band, with resistance (dB) | rf_resistance | -7.20 | -8.09 | -8.36 | -6.10 | <= -10 (own row) |
| IIP3 (dBm) | linearity | -9.22 | -9.26 | -9.22 | -10.53 | >= -12 |
| Chain gain at 4 GHz, 2 us after done (dB) | chain | 13.36 | 13.74 | 13.25 | 14.11 | >= 10 |
| Gain holds within 0.1 dB after done (us) | chain | 0.30 | 0.27 | 0.19 | 0.26 | printed |
| Power, 2 us after done (mW) | chain | 17.64 | 19.06 | 15.40 | 17.09 | <= 20 at tt (own row <= 18) |
| Power against the held-code operating point (%) | chain | 0.09 | 0.25 | 0.09 | 0.01 | <= 1 |
| cal_error after calibration | chain | 0 | 0 | 0 | 0 | 0 |
| cal_error with R_ext open | chain_open | 1 | 1 | 1 | 1 | 1 |
| Start-up, iref over forced-on | startup | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| Phase margin of bias_ref's loop (deg) | bias_loop | 87.9 | 88.2 | 88.4 | 87.6 | >= 45 |
| Phase margin of the sink reference's loop (deg) | bias_loop | 70.2 | 78.2 | 81.9 | 56.6 | >= 45 |
| Follower sink with R_ext shorted, code 31 (mA) | pin_fault | 7.05 | 6.76 | 5.59 | 7.72 | <= 9 |
| Full scale at the comparator (mV) | calib | 1079 | 991 | 993 | 1149 | >= 300 |
| Comparator trip offset (mV) | calib | -1.53 | -0.13 | -0.55 | -2.29 | printed |
| Least vds - vdsat in gm_sense (mV) | calib | 91 | 97 | 69 | 76 | >= 50 |
| Model against transistors, S21 at 4 GHz (dB) | model | 0.004 | 0.008 | 0.009 | 0.005 | <= 0.5 |
| Model's least S21 in band (dB) | model | 13.44 | 13.76 | 13.25 | 14.15 | >= 10 |
| Model's SFDR in 1 MHz (dB) | model | 66.74 | 66.42 | 67.09 | 66.73 | >= 60 (stretch) |
| Model's pole pairs (GHz, Q) | model | 2.91, 2.04 and 5.43, 3.71 | 2.87, 1.98 and 5.28, 4.05 | 2.88, 1.98 and 5.30, 4.00 | 2.92, 2.35 and 5.60, 4.22 |  |

The calibrated S21 at 4 GHz spreads 0.91 dB over the four corners (1.5 dB allowed), against
2.96 dB with the code fixed at 16. The specification's limit holds over all corners, so the
sign-off also takes S21 at 4 GHz at every other crossing of 1.7 and 1.9 V with -20 and 85 C for
each process, with the passives and R_ext paired with the process as at the corners (own rows
s21_4g_tt_cold_1v7 to s21_4g_ff_hot_1v9, goal s21_4g_spread_ranges_db). Over those 13 points it
spans 13.02 dB (fast devices, 85 C, 1.7 V) to 14.22 dB (ff_cold), a spread of 1.20 dB:

| Process | -20 C, 1.7 V | -20 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V | 27 C, 1.8 V |
|---|---|---|---|---|---|
| tt | 13.32 | 13.20 | 13.68 | 13.62 | 13.43 |
| ss, resistors high | 13.31 (ss_cold) | 13.18 | 13.81 (ss_hot) | 13.73 |  |
| ff, resistors low | 14.01 | 14.22 (ff_cold) | 13.02 | 13.21 |  |

Over the corners and their 8 mismatch samples together S21 at 4 GHz spans 13.30 to 14.42 dB.
The power at tt, read 2 us after done, is 17.64 mW, within 0.09% of the held-code operating
point; at ff_cold it is 17.09 mW. At fast, 85 C and 1.7 V the full scale is 953 mV (own row
`cal_fullscale_fast_hot`) and gm_sense keeps 61 mV of vds - vdsat (own row
`sense_headroom_fast_hot`). The input match is the one row that the design misses at the four
corners: S11 is -8.5 to -6.1 dB over the corners against the own row input_match's -10 dB, and
it stays in `signoff/pending` with three recorded attempts (`doc/failures.rst`); the stretch rows
s11 and s22 are printed as missed. The logic's rows give no failure in 270 cases of the
self-checking testbench and no unknown output after reset. The routed sar_cal has 33.0 ns of
setup slack and 0.21 ns of hold slack over the slow and fast corners with the 5% derate, and no
routing or antenna violation. Every planted fault (start-up injector, rounding bit of sar_cal,
doubled Ls3, and the layout fault of `lna_core.toml`) is caught. `doc/datasheet.rst` holds the
table of every row with its least, typical and greatest figure and its source, and the curves.

`doc/crossings.rst` records the blocks' shortest benches (calib, startup, rf and rf_resistance)
at the nine crossings above that are not corners and at two with the passives crossed against
the transistors (fast devices at 85 C and 1.7 V with resistors high, slow devices at -20 C and
1.7 V with resistors low), from `make crossings` on this design. S21 in the band is at least
12.81 dB there (12.63 dB with resistance) and NF at most 4.85 dB (5.10 dB with resistance), both
with fast devices at 85 C and 1.7 V, and the follower sink holds at least 4.39 mA, at the same
point with resistors high, where the code reaches 24 (27 with resistance). With the passives
crossed the gain lies outside the spread above: 12.93 dB at 4 GHz with slow devices at -20 C and
resistors low, 1.28 dB under ff_cold. S11 at the crossings is -5.97 to -8.65 dB. Two figures miss
at fast, 85 C and 1.9 V, resistors low, and are listed in `signoff/pending`: gm_sense keeps 49.7
mV of vds - vdsat (48.7 mV before the V_ref share was added), and the calib bench's trip run
reads a comparator offset of -28.2 mV, against -2.9 to +0.3 mV at every other corner and crossing,
while the rf bench there calibrates to the code that an ideal comparison gives (11).

No poly shunt sits across a gain-stage load. The one resistor shunt in the signal path is a
1 kohm res_generic_po from the follower output to ground, 5% of the 50 ohm load's conductance,
which holds abs(delta) under 1 at 50 MHz where both coupling capacitors are open.

Output noise at 3.9 to 4.1 GHz at tt, code 12, by source: the rf bench's noise deck of one
schematic run of lna_core (`signoff sim signoff/fillband.toml rf --corner tt --schematic`, at the code
that its calibration found), whose deck was run once more in its folder with the analysis changed to
ngspice's integrated noise over 3.9 to 4.1 GHz with per-device output, so that each device keeps
its name. The extracted core splits M1 and the replicas into units, so its shares were not taken.

| Source | Share |
|---|---|
| 50 ohm source | 39.9% |
| Lg1 coil loss | 11.1% |
| M1 | 10.3% |
| M4 | 9.5% |
| M4 gate damping resistor RD4 | 6.6% |
| Lpad coil loss | 4.1% |
| M2 | 3.3% |
| Lser coil loss | 2.5% |
| Follower M5 | 2.1% |
| Follower sink M6 | 2.0% |
| Ls1 coil loss | 1.3% |
| Lgc2 coil loss | 1.3% |
| M2 gate damping resistor RD2 | 1.2% |
| the rest | 4.8% |

`doc/poles.rst` and `doc/poles.png` (made by `make poles`) show pole converging in stage 1 from
rational fits of its AC response (schematic, tt, code 12, where tt calibrates, fits of sixth order since the
third-order input network adds its own poles). With the transformer coupled, the CG gate coil
pulls the second pole pair from 7.11 to 6.40 GHz, toward the first at 5.2 to 5.7 GHz, and with
the gate coil in place the negative coupling lowers that pair's Q from 14.9 to 2.72, which
flattens the two peaks. The gate coils are 2 nH. With 2.5 nH the least K fell to 52 at ff_cold and the gain peaked at 5.6 GHz, above the band
(small-signal runs with the code held), so 2 nH was kept and checked by the kick at every corner.

## Layout

The core, lna_core, is drawn in Magic by `layout/lna_core.tcl` (`make layout` writes
`build/layout/lna_core.gds`, and `make layout-png` draws `doc/layout.png` with
`layout/plot.py`). Every device comes from the kit's generators, and every size is a variable at
the top of the script. M1 and the two replicas form one common-centroid block of two rows of
3-finger units of 4 um fingers on either side of a channel that carries g1: M1 has 20 units, each
replica 5, with a dummy at each end of each row. MRA's units sit in the middle of the lower row
and MRB's, mirrored, in the middle of the upper row, with M1's units on both sides, so each
replica is centred on M1 along its row and the pair is centred on M1 across the rows. g1, s1
and x1 leave the block from its middle in metal 4, so every strap is fed from its centre. Over
the replica, g1 narrows and a metal 1 shield on its own substrate tap lies between it and the
replica's inner gate bars. The replica's source links are sized so that its source resistance
times its width equals M1's, so the replica sees M1's current density with the wiring in place.
Every RF device (M1 to M4, the replicas and their cascodes) is flattened and gets a poly bar
across both ends of its fingers, with two rows of contacts under a metal 1 bar, so each finger is
contacted at both ends. The other transistors, the gate-oxide capacitor MX2 and the small poly
resistors sit on one line over a substrate tap strip. The high-resistance poly resistors and the
MIMs sit above them, and a channel of metal 2 buses between the two joins them. Devices reach
the buses in metal 3 and passives in metal 4. CVC (80 um square) is drawn as 3 x 3 units of
26.67 um, since the kit's generator stops at 30 um. Every other size is the schematic's.

![lna_core](doc/layout.png)

`signoff run signoff/lna_core.toml` checks DRC (KLayout and Magic), LVS, extraction, one row on
the core alone and a planted layout fault (`tests/faults/replica_strips_on_m1_bars.patch`: a
replica unit's source and drain strips dropped onto M1's s1 and x1 bars, which LVS catches). The
row is replica A's gm at 100 uA into vb through Mb, with both gates on vb and the drains held at
1.1 V (`benches/core_replica.sp`, extracted, from that run).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Replica gm (mS) | 7.56 | 6.70 | 9.16 | >= 6.0 |

The core measures 27,752 um2 (its bounding box, from that run) with 1,322 fF of extracted
wiring capacitance. Extracted capacitance on the matched block's nets (the same run's
netlist): g1 70.0 fF in all (37.4 fF to vss, 17.4 fF to s1, 10.6 fF to x1), s1 86.7 fF and x1
82.5 fF (59.5 fF of it between s1 and x1). The largest coupling from a replica net to g1 is
0.84 fF, from vbp and from vbm; x1 couples 1.33 and 1.32 fF to sa and sb, and 1.62 fF to each of
xa and xb.

### Gate and wiring resistance

The sign-off extraction is capacitance only, and the kit's nfet_01v8 model has no gate
resistance, so `fillband/resistance.py` computes both from the layout script's own sizes and the
kit's sheet and contact resistances, read from the kit's Magic technology file (poly 48.2
ohm/sq, a poly contact 152 ohm a cut). A finger fed at both ends through end resistances R_end has
R_end/2 + R_poly/12, with R_poly the finger's poly (sheet x W/L) and R_end its neck, the bar up
to the contacts and its share of the bar's contact cuts; a device's fingers are in parallel,
plus its bars. A strip or strap with current drawn in evenly along its length and taken off at
one end has R/3, and one taken off at its centre R/12; contacts and vias count by their cuts.
`python3 -m fillband.resistance` prints the figures.

| Device | M1 | MRA, MRB | M2 | M3 | M4 | MCA, MCB |
|---|---|---|---|---|---|---|
| Gate resistance (ohm) | 2.83 | 11.64 | 7.66 | 8.17 | 9.92 | 21.05 |

| Net | g1 | s1 | x1 | sa, sb | xa, xb | d1 | s3 | x2 | d3 | g2, g4 | g3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Wiring resistance (ohm) | 0.40 | 0.71 | 0.79 | 2.83 | 2.92 | 1.34 | 1.41 | 1.41 | 1.68 | 0.12 | 0 |

g3 is drawn on M3's own gate bar, so its wiring is the gate figure. Of M1's 2.83 ohm, the
distributed poly of 60 fingers of 4 um gives 1.78 ohm, and the necks, bars and contact rows
the rest; fingers shorter than 4 um were not tried. The `rf_resistance` bench (`fillband/rf_resistance.py`) runs the rf
bench's calibration, S parameters and noise with each figure as a resistor in series at its
device's pin of the extracted core; own rows hold its NF, least S21 and S11 to the same limits as
the main rows. Magic's RC extraction (`parasitics = "rc"`) was read once for this core and is not
used, since it still writes resistors of 1e7 to 3e8 ohm on vss and the CG gate nets
(`signoff/pending`, row wiring_resistance).

## Behavioural model

`model/fillband_lna.va` is a Verilog-A model of the calibrated amplifier, compiled by OpenVAF
into `build/model/fillband_lna.osdi` (`make all`) and loaded by ngspice. It has two 50 ohm
ports, a white input noise voltage `en`, a cubic `x - c3 x^3` at the input, and two biquad
sections whose states are written with `ddt`, so it holds two complex pole pairs and a
numerator of fourth order. Every value is an instance parameter.

The `model` bench (`fillband/model.py`) fits it at each corner from that corner's own runs. It
calibrates with the RTL as the rf bench does, then runs S parameters, noise and one two-tone
transient at -33 dBm per tone on the transistors at the found code. The pole pairs and the
numerator are fitted to S21 over 2.6 to 5.6 GHz after a pure delay is taken out (two pole pairs
cannot carry the amplifier's phase, and the model has no delay, which moves no magnitude). `en`
is sized to the transistors' worst NF in the band, and `c3` is set from their point intercept.
The compiled model is then run in ngspice for S21, noise and two tones, and the bench prints
`s21_err_db` (row model_match), `sfdr_db` (stretch row sfdr) and the fitted parameters. The own
row `model_s21_band` holds the model's least S21 in the band to the specification's 10 dB. The
planted fault `tests/faults/stage2_degeneration_doubled.patch` doubles Ls3, and that row fails
at every corner. `make dynamic-range` sweeps the fitted model at each corner into
`doc/dynamic_range.rst`.

## Calibration logic

`sar_cal` has two testbenches in Icarus, run by the `logic` bench (`fillband/logic.py`). The
self-checking testbench `rtl/tb/sar_cal_tb.sv` drives sar_cal from a behavioural comparator
(`rtl/tb/comparator_model.sv`) that trips when the code passes a threshold, with an offset that
changes sign with `chop`. It runs every threshold from code -1 to code 32 in half-code steps, with
offsets of a quarter and one and a quarter codes of both signs, and a comparator stuck at either
level, 270 cases. In each it checks
the code against the rounded mean of the two conversions, one `cmp_clk` pulse per bit after the
two-period hold, `cal_en`, `chop`, `done` and `cal_error` at every clock edge. The reset test
`rtl/tb/sar_cal_reset_tb.sv` asserts `rst_n` in the settling wait, mid-conversion, in the chopped
pass and after `done`, counts every output that is X or Z at a clock edge after the first reset,
and checks that a rerun gives the same code. The planted fault
`tests/faults/logic_rounding_dropped.patch` drops the rounding bit of the average, and the
self-checking testbench catches it.

`flow/run.sh` runs the stock OpenROAD flow scripts (`$FLOW_HOME`) on `rtl/sar_cal.sv` for
sky130hd at 20 MHz, from synthesis with Yosys's slang front end to detailed routing
(`make flow`, into `build/flow`). It times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners together with a 5% derate (`flow/constraint.sdc`), with the settings of
the flow's own notes for a built clock tree and the sky130hd tie cell. The `flow` bench
(`fillband/flow.py`) runs it and reads the worst setup and hold slack of each corner from a
report that `flow/corner_slack.tcl` writes after the final parasitics, checked against the
flow's own worst slack, and the routing and antenna violations from the detailed router's
metrics.

## Run time

CPU time of each bench in the whole sign-off run of `.ci/run` on a clean clone at commit 6ebebe1,
on an otherwise idle machine, whose values.csv equals that of the results table's run at 42ea278
in every row (`python3 -m fillband.bench_times`, each run's wall time summed, which stands for
CPU time because every ngspice run is single-threaded): chain 65.5 min (4 runs, each 2 us past
done and a held-code operating point), rf 42.9 min (45 runs: the four corners with 8 samples each
and the nine crossings of the spread rows), calib 7.4 min, linearity 6.2 min, model 5.0 min,
rf_resistance 2.6 min, chain_open 2.3 min, flow 2.2 min of wall time on two threads, startup 1.7
min, bias_loop 0.3 min, pin_fault 0.2 min, and logic under a second. On 8 cores the sign-off of
`fillband.toml` took 1,470 s (the rows 1,308 s and the three planted faults 162 s), and the
sign-off of `lna_core.toml` 16 s.
