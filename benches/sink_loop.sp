* SUPPLY AND LOADS
* bias_ref after calibration (cal_en low) with the sink reference's loop opened at MXG's gate, the DAC at
* code 16, the idle sense path and comparator on the rext pin, and R_ext with its pad and board.
.param cgate=1e-18
vsupply vdd 0 {vdd}
vss vss 0 0
xref idac isf isense ib3 vref rext cal_en vdd vss ota_out ota_out_open bias_ref_sink_open
vidac idac iin 0
xdac iin code4 code3 code2 code1 code0 vb ib3 vdd vss bias_dac
xsense vb vbp vbm ra rb rext vref isense chop cal_en vdd vss gm_sense
xcmp rext vref cmp_clk cal_en q vdd vss comparator
xmb vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsf isf isf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=6.58 ps=13.16
cq q vss 5f
rext rext rext_return {rext_nom*rext_scale}
vpin rext_return vss 0
cpad rext vss 150f
cboard rext vss 2p
vcode4 code4 vss {vdd}
vcode3 code3 vss 0
vcode2 code2 vss 0
vcode1 code1 vss 0
vcode0 code0 vss 0
vcal cal_en vss 0
vchop chop vss 0
vclock cmp_clk vss 0

* LOOP BREAK
lbreak ota_out ota_out_open 1e6
cinject ota_out_open inject 1
vinject inject vss dc 0 ac 1

.control
op
let pin_ua = 1e6 * i(vpin)
let gate_ff = 1e15 * @{{GATE}}[cgg]
print pin_ua gate_ff
let cgate_value = gate_ff * 1e-15
alterparam cgate = $&cgate_value
reset
op
ac dec 40 1k 10g
write {{RAW}} v(ota_out) v(ota_out_open)
.endc
