* SUPPLY, CLOCK, RESET, THE IP AND ITS LOGIC
* The reset is released once the reference has settled; done follows 46 clock periods later.
xboard rf_in rf_out supply done_l code cal_error_l rext calibration_board
rext rext 0 {rext_nom*rext_scale}

* RF SOURCE AND LOAD
* A -40 dBm tone from the rise of done to the end of the run. At -30 dBm its rectified current in the
* gain stages raised the supply power by 1% at tt.
bsource emf 0 v = v(done_l) > 0.85 ? {{AMPLITUDE}}*sin(2*pi*4e9*time) : 0
rsource emf rf_in 50
rload rf_out 0 50

.control
save v(done_l) v(emf) v(rf_out) v(supply) i(v.xboard.vsupply) v(code) v(cal_error_l)
tran 1n {{STOP}}
meas tran tdone when v(done_l)=0.85 rise=1
let window_start = tdone + {{SETTLE}}
let window_end = window_start + {{WINDOW}}
meas tran emf_rms rms v(emf) from=$&window_start to=$&window_end
meas tran out_rms rms v(rf_out) from=$&window_start to=$&window_end
meas tran supply_current avg i(v.xboard.vsupply) from=$&window_start to=$&window_end
meas tran supply_volts avg v(supply) from=$&window_start to=$&window_end
let gain_4g_db = 20*log10(2*out_rms/emf_rms)
let power_mw = -1000*supply_volts*supply_current
let code_trace = v(code)
let code = code_trace[length(code_trace) - 1]
let error_trace = v(cal_error_l)
let cal_error = error_trace[length(error_trace) - 1] gt 0.9
print tdone gain_4g_db power_mw code cal_error
write {{RAW}} v(emf) v(rf_out)
.endc
