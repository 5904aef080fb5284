* SUPPLY AND LOADS
* bias_ref with the loop opened at MIA's gate, loaded by the DAC at code 16 and the sense path
* with calibration enabled, as during the search.
vsupply vdd 0 {vdd}
vss vss 0 0
xref idac isf isense ib3 vref rext cal_en vdd vss d d_open bias_ref_open
vidac idac iin 0
xdac iin code4 code3 code2 code1 code0 vb ib3 vdd vss bias_dac
xsense vb vbp vbm ra rb rext vref isense chop cal_en vdd vss gm_sense
xmb vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsf isf isf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=6.58 ps=13.16
rext rext vss {rext_nom*rext_scale}
cboard rext vss 2p
vcode4 code4 vss {vdd}
vcode3 code3 vss 0
vcode2 code2 vss 0
vcode1 code1 vss 0
vcode0 code0 vss 0
vcal cal_en vss {vdd}
vchop chop vss 0

* LOOP BREAK
* The coil closes the loop at DC and opens it for the sweep; the test signal enters through the capacitor.
lbreak d d_open 1e6
cinject d_open inject 1
vinject inject vss dc 0 ac 1

.control
op
let iref_ua = 1e6 * i(vidac)
print iref_ua
ac dec 40 1k 10g
write {{RAW}} v(d) v(d_open)
.endc
