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
