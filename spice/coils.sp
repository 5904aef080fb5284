.subckt coils rf_in nin gm1 g1 s1 x1 s2 d1 g2c s3 x2 s4 d3 g4c vc vdd vss
+ params: lgc1=2n lgc2=2n k1=-0.40 k2=-0.57
* Each coil is a series L and R with Q = 8 at 4 GHz (R = pi * 1e9 * L), fixed over frequency.

* STAGE 1 INPUT MATCH
Lpad rf_in pad_loss 2.37n
Rpad pad_loss vss 7.45
Lser nin ser_loss 0.61n
Rser ser_loss gm1 1.92
Lg1 gm1 g1_loss 4.5n
Rg1 g1_loss g1 14.14
Ls1 s1 s1_loss 0.798n
Rs1 s1_loss vss 2.51

* STAGE 1 TRANSFORMER
* Dot ends are x1 and vdd, so a negative k opposes the cascode current in the load and damps it.
Lsc1 x1 sc1_loss 0.375n
Rsc1 sc1_loss s2 1.18
Ld1 vdd d1_loss 4.39n
Rd1 d1_loss d1 13.8
K1 Lsc1 Ld1 {k1}

* STAGE 1 GATE COIL
Lgc1 g2c gc1_loss {lgc1}
Rgc1 gc1_loss vc {3.14159e9*lgc1}

* STAGE 2 DEGENERATION
Ls3 s3 s3_loss 3.4n
Rs3 s3_loss vss 10.68

* STAGE 2 TRANSFORMER
Lsc2 x2 sc2_loss 1.2n
Rsc2 sc2_loss s4 3.77
Ld2 vdd d2_loss 1.84n
Rd2 d2_loss d3 5.79
K2 Lsc2 Ld2 {k2}

* STAGE 2 GATE COIL
Lgc2 g4c gc2_loss {lgc2}
Rgc2 gc2_loss vc {3.14159e9*lgc2}
.ends coils
