* Board parts and bench logic shared by the benches

* EXTERNAL RESISTOR
* Nominal value of the 1% part at the rext pin; each corner scales it by rext_scale.
.param rext_nom = 3.74k

* CALIBRATION LOGIC
* sar_cal runs in Icarus through d_cosim. The bridges meet only the kit buffers inside
* fillband_lna, so every analog block sees a real driver and load.
.subckt calibration_logic clk_a rst_a q_l cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l done_l
aclk [clk_a rst_a q_l] [clk rst_n cmp] to_logic
alogic [clk rst_n cmp] [code4 code3 code2 code1 code0 done cal_en cmp_clk chop] sar_cal_rtl
aout [code4 code3 code2 code1 code0 done cal_en cmp_clk chop]
+ [code4_l code3_l code2_l code1_l code0_l done_l cal_en_l cmp_clk_l chop_l] from_logic
.model sar_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends calibration_logic
