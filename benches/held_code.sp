* SUPPLY AND HELD CODE
* The logic is not simulated here. Its register outputs hold the code through the kit buffers, as after done.
vsupply vdd 0 {vdd}
vhold_strobe cmp_clk_l 0 0
vhold_chop chop_l 0 0
vhold_enable cal_en_l 0 0
vcode4 code4_l 0 {vdd*{{CODE4}}}
vcode3 code3_l 0 {vdd*{{CODE3}}}
vcode2 code2_l 0 {vdd*{{CODE2}}}
vcode1 code1_l 0 {vdd*{{CODE1}}}
vcode0 code0_l 0 {vdd*{{CODE0}}}
xdut rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd 0 fillband_lna
rext rext 0 {rext_nom*rext_scale}
cboard rext 0 2p
