* lna_core with one unit of each RF device, as an extracted netlist writes them
.subckt lna_core g1 s1 x1 s2 g2c d1 g3 s3 x2 s4 g4c d3 vb ib3 vc vbp vbm ra rb vdd vss
X0 s2 g2 d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X2 s1 g1 x1 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62
+ w=4 l=0.15
X3 s3 g3 x2 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 d3 g4 s4 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 xa vbp sa vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X6 sb vbm xb vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X7 ra vc xa vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 xb vc rb vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X9 vc vc vcm vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X10 x2 vdd x2 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X11 vss sa sky130_fd_pr__res_generic_po w=7.9 l=1.65
C0 g1 vss 12.5f
.ends
.subckt sf_buffer in out isf vdd vss
XM5 vdd in out out sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
.ends
