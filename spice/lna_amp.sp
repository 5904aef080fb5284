.subckt lna_amp rf_in rf_out vb ib3 isf vbp vbm ra rb vdd vss
+ params: lgc1=2n lgc2=2n k1=-0.40 k2=-0.57

* INPUT MATCH
* Lpad at the pad and xcm at the tap of the gate coil add two poles to the series resonance of
* M1, so the match holds over the whole band at Q = 8.
xcin rf_in nin sky130_fd_pr__cap_mim_m3_1 W=60 L=60   $ 7.2 pF
xcm gm1 vss sky130_fd_pr__cap_mim_m3_1 W=17.4 L=17.4   $ 0.62 pF

* COILS
xcoils rf_in nin gm1 g1 s1 x1 s2 d1 g2c s3 x2 s4 d3 g4c vc vdd vss coils lgc1={lgc1} lgc2={lgc2} k1={k1} k2={k2}

* GAIN STAGES
xcore g1 s1 x1 s2 g2c d1 g3 s3 x2 s4 g4c d3 vb ib3 vc vbp vbm ra rb vdd vss lna_core
xcc d1 g3 sky130_fd_pr__cap_mim_m3_1 W=35 L=35   $ 2.5 pF

* OUTPUT
xsf d3 out isf vdd vss sf_buffer
xcout out rf_out sky130_fd_pr__cap_mim_m3_1 W=60 L=60   $ 7.2 pF
* A resistive path at the output below the coupling corner keeps |delta| clear of 1 at 50 MHz.
xrout rf_out vss sky130_fd_pr__res_generic_po W=1 L=20.8   $ about 1 kohm
.ends lna_amp
