* Board parts and bench logic shared by the benches

* EXTERNAL RESISTOR
* Nominal value of the 1% part at the rext pin; each corner scales it by rext_scale.
.param rext_nom = 1.87k

* CALIBRATION LOGIC
* sar_cal runs in Icarus through d_cosim. The bridges meet only the kit buffers inside
* fillband_lna, so every analog block sees a real driver and load. ivlng takes the module's inputs and
* then its outputs in declaration order, vectors MSB first, so cal_error is the last output.
.subckt calibration_logic clk_a rst_a q_l cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l done_l
+ cal_error_l
aclk [clk_a rst_a q_l] [clk rst_n cmp] to_logic
alogic [clk rst_n cmp] [code4 code3 code2 code1 code0 done cal_en cmp_clk chop cal_error] sar_cal_rtl
aout [code4 code3 code2 code1 code0 done cal_en cmp_clk chop cal_error]
+ [code4_l code3_l code2_l code1_l code0_l done_l cal_en_l cmp_clk_l chop_l cal_error_l] from_logic
.model sar_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends calibration_logic

* BOARD
* Supply ramp, 20 MHz clock, reset released at 1 us, the IP, its logic and 2 pF of pad and board at
* the rext pin. The deck fits R_ext itself from that pin to ground. The code pins are read back as
* one voltage, code = v(code), 0 to 31.
.subckt calibration_board rf_in rf_out supply done_l code cal_error_l rext
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.1
vclock clk_a 0 pulse(0 {vdd} 50n 200p 200p 24.8n 50n)
vreset rst_a 0 pwl(0 0 1u 0 1.0002u {vdd})
xdut rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd 0 fillband_lna
xlogic clk_a rst_a q_l cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l done_l
+ cal_error_l calibration_logic
cboard rext 0 2p
bcode code 0 v = (v(code4_l) > vdd/2)*16 + (v(code3_l) > vdd/2)*8 + (v(code2_l) > vdd/2)*4
+ + (v(code1_l) > vdd/2)*2 + (v(code0_l) > vdd/2)
.ends calibration_board
