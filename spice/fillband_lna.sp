* fillband-lna: the whole analog IP, less the calibration logic
.subckt fillband_lna rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd vss

* PAD AND ESD ESTIMATES
cpad_in rf_in vss 150f
cpad_out rf_out vss 150f
cpad_rext rext vss 150f

* LOGIC BOUNDARY
xio cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l
+ cmp_clk chop cal_en code4 code3 code2 code1 code0 q vdd vss logic_io

* BIAS AND CALIBRATION
xref idac isf isense ib3 vref rext cal_en vdd vss bias_ref
xdac idac code4 code3 code2 code1 code0 vb ib3 vdd vss bias_dac
xsense vb vbp vbm ra rb rext vref isense chop cal_en vdd vss gm_sense
xcmp rext vref cmp_clk cal_en q vdd vss comparator

* SIGNAL PATH
xamp rf_in rf_out vb ib3 isf vbp vbm ra rb vdd vss lna_amp

* WIRE LOAD ESTIMATES
cw_vb vb vss 30f
cw_ib3 ib3 vss 20f
cw_isf isf vss 20f
cw_ra ra vss 20f
cw_rb rb vss 20f
cw_vref vref vss 10f
.ends fillband_lna
