# fillband-lna

fillband-lna is a 3.1 to 4.8 GHz low-noise amplifier on SKY130 for the receive channel of an
impulse-radar presence sensor. Two nfet_01v8 cascode stages use pole converging: a gate coil on
each common-gate device pulls the second pole pair toward the first, and negative drain-source
transformer feedback on that device flattens the two peaks. A source follower drives 50 ohm. At
start-up a successive-approximation loop sets the bias so that a replica's gm times an external
1% resistor equals a fixed ratio of on-chip resistors, so gain holds over process and temperature.

```
                 vdd                    vdd                    vdd
                  |                      |                      |
               Ld1 (k1) Lgc1          Ld2 (k2) Lgc2             |
                  |    \  |              |    \  |              |
 rf_in --Cin-- Lg1 -- M1/M2 cascode --Cc-- M3/M4 cascode -- M5 follower --Cout-- rf_out
                        |                       |               |
                       Ls1                     Ls3            M6 sink <-- isf
                        |
          VB (Mb) <-- bias_dac (16 + code)/32 <-- bias_ref (beta multiplier, start-up)
            |
   replica pair Mra/Mrb -- gm_sense -- rext pin (R_ext to vss)
                              |                  |
                            V_ref ------ comparator (StrongARM + SR latch)
                                                 |
                                   sar_cal (SystemVerilog, 20 MHz) --> code[4:0]
```

The coils and transformers are lumped models with Q = 8 at 4 GHz (`spice/coils.sp`). Leaf cells
are xschem schematics in `xschem/`, netlisted into `build/xschem/` by the Makefile. The levels
above them are hand-written SPICE in `spice/`. The calibration logic is `rtl/sar_cal.sv`; in every
transistor run it is the RTL itself, run by Icarus through ngspice's d_cosim, and every digital
pin crosses into the analog blocks through a kit standard cell (sky130_fd_sc_hd__buf_2).

## Running it

Two commands do all the set-up and the two main jobs on a fresh machine with the EDA tools of
this project (ngspice 45 with d_cosim, Icarus Verilog, xschem, the sky130A kit under
`$PDK_ROOT`, and the sign-off command `signoff`):

```
make chain     # the whole circuit at typical: start-up, calibration by the RTL, a 4 GHz tone
make test      # the tests of the measurement code
```

Both install the Python packages of `requirements.txt` first and build the netlists and the
RTL. `make signoff` runs the whole sign-off, and `make poles` the pole study of stage 1.
`.ci/run` is what CI runs: it installs what it uses, builds, runs `make test`, runs
`signoff run signoff/fillband.toml` whole and prints the open items of `signoff/pending`.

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
| bias_ref | xschem | idac isf isense vdd vss |
| bias_dac | xschem | iin code4 code3 code2 code1 code0 vb ib3 vdd vss |
| gm_sense | xschem | vb vbp vbm ra rb rext vref isense chop cal_en vdd vss |
| comparator | xschem | inp inn clk cal_en q vdd vss |
| coils | SPICE | nin g1 s1 x1 s2 d1 g2c s3 x2 s4 d3 g4c vc vdd vss |
| lna_amp | SPICE | rf_in rf_out vb ib3 isf vbp vbm ra rb vdd vss |
| logic_io | SPICE | the kit buffers between the logic and the analog blocks |
| fillband_lna | SPICE | rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l .. code0_l q_l vdd vss |
| sar_cal | SystemVerilog | clk rst_n cmp code[4:0] done cal_en cmp_clk chop |

The pins ending in `_l` are the logic side of the kit buffers. `rext` takes the external 1%
resistor to ground; the benches use 3.48 kohm with 2 pF of pad and board (`benches/board.sp`).

The calibration runs on a 20 MHz clock. After `rst_n` rises, `sar_cal` raises `cal_en`, waits
16 periods for V_ref, then tries each bit from the MSB, holding each trial for two periods before
one strobe of the comparator. A second conversion runs with `chop` high, which exchanges the two
replica devices, and the two codes are averaged. `done` rises 46 periods after the reset and
`cal_en` falls, which turns off the replica, the sense string and the comparator.
