* SUPPLY, CLOCK AND RESET
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.1
vclock clk_a 0 pulse(0 {vdd} 50n 200p 200p 24.8n 50n)
vreset rst_a 0 pwl(0 0 1u 0 1.0002u {vdd})

* THE IP AND ITS LOGIC
xdut rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd 0 fillband_lna
xlogic clk_a rst_a q_l cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l done_l calibration_logic
rext rext 0 {rext_nom*rext_scale}
cboard rext 0 2p
rsource rf_in 0 50
rload rf_out 0 50

.control
save v(done_l) v(code4_l) v(code3_l) v(code2_l) v(code1_l) v(code0_l)
tran 1n 3.32u
meas tran tdone when v(done_l)=0.85 rise=1
let done_trace = v(done_l)
let done_level = done_trace[length(done_trace) - 1] gt 0.85
let bits = (v(code4_l) gt 0.85)*16 + (v(code3_l) gt 0.85)*8 + (v(code2_l) gt 0.85)*4 + (v(code1_l) gt 0.85)*2 + (v(code0_l) gt 0.85)
let code = bits[length(bits) - 1]
print done_level
print code
.endc
