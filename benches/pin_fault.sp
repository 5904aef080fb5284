fillband-lna sink reference with R_ext shorted or open, the code held where calibration leaves it
.include "$ROOT/spice/coils.sp"
.include "$ROOT/spice/lna_amp.sp"
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/spice/fillband_lna.sp"
.include "$ROOT/benches/board.sp"

.param vdd=1.8 rext_scale=1
.param rpin=1m code=31

* SUPPLY AND HELD CODE
* A shorted pin calibrates to code 31 and an open one to code 0, each with cal_error high.
vsupply vdd 0 {vdd}
vhold_strobe cmp_clk_l 0 0
vhold_chop chop_l 0 0
vhold_enable cal_en_l 0 0
vcode4 code4_l 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_l 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_l 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_l 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_l 0 {vdd*(code - 2*floor(code/2))}
xdut rf_in rf_out rext cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l vdd 0 fillband_lna
rext rext rext_return {rpin}
vpin rext_return 0 0
cboard rext 0 2p

* SOURCE AND LOAD
rsource rf_in 0 50
rload rf_out 0 50

.control
op
let short_power_mw = -1000 * v(vdd) * i(vsupply)
let short_sink_ma = 1000 * @m.xdut.xamp.xsf.xm6.msky130_fd_pr__nfet_01v8[id]
let short_pin_ua = 1e6 * i(vpin)
print short_power_mw short_sink_ma short_pin_ua

alterparam rpin = 1g
alterparam code = 0
reset
op
let open_power_mw = -1000 * v(vdd) * i(vsupply)
let open_sink_ma = 1000 * @m.xdut.xamp.xsf.xm6.msky130_fd_pr__nfet_01v8[id]
let open_pin_v = v(rext)
print open_power_mw open_sink_ma open_pin_v
.endc
.end
