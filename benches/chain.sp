fillband-lna chain: supply ramp, start-up, calibration by the RTL and a 4 GHz tone
.include "$ROOT/spice/coils.sp"
.include "$ROOT/spice/lna_amp.sp"
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/spice/fillband_lna.sp"
.include "$ROOT/benches/board.sp"

* SUPPLY
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 0.1

* CLOCK AND RESET
* The reset is released once the reference has settled; done follows 46 clock periods later.
vclock clk_a 0 pulse(0 {vdd} 50n 200p 200p 24.8n 50n)
vreset rst_a 0 pwl(0 0 1u 0 1.0002u {vdd})

* THE IP AND ITS LOGIC
xdut rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd 0 fillband_lna
xlogic clk_a rst_a q_l cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l done_l calibration_logic
rext rext 0 {rext_nom*rext_scale}
cboard rext 0 2p

* RF SOURCE AND LOAD
* A -30 dBm tone that starts when done rises, so that the steps before it stay long.
bsource emf 0 v = v(done_l) > 0.85 ? 0.02*sin(2*pi*4e9*time) : 0
rsource emf rf_in 50
rload rf_out 0 50

.control
save v(done_l) v(emf) v(rf_out) v(supply) i(vsupply) v(code4_l) v(code3_l) v(code2_l) v(code1_l) v(code0_l)
tran 1n 3.34u
meas tran tdone when v(done_l)=0.85 rise=1
let window_start = tdone + 5n
let window_end = tdone + 35n
meas tran emf_rms rms v(emf) from=$&window_start to=$&window_end
meas tran out_rms rms v(rf_out) from=$&window_start to=$&window_end
meas tran supply_current avg i(vsupply) from=$&window_start to=$&window_end
meas tran supply_volts avg v(supply) from=$&window_start to=$&window_end
let gain_4g_db = 20*log10(2*out_rms/emf_rms)
let power_mw = -1000*supply_volts*supply_current
let bits = (v(code4_l) gt 0.85)*16 + (v(code3_l) gt 0.85)*8 + (v(code2_l) gt 0.85)*4 + (v(code1_l) gt 0.85)*2 + (v(code0_l) gt 0.85)
let code = bits[length(bits) - 1]
print gain_4g_db
print power_mw
print code
.endc
.end
