fillband-lna chain with R_ext open: start-up and calibration by the RTL with no resistor at the rext pin
.include "$ROOT/spice/coils.sp"
.include "$ROOT/spice/lna_amp.sp"
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/spice/fillband_lna.sp"
.include "$ROOT/benches/board.sp"

* SUPPLY, CLOCK, RESET, THE IP AND ITS LOGIC
* R_ext is left out, so only the pad and board capacitance load the rext pin.
xboard rf_in rf_out supply done_l code cal_error_l rext calibration_board
rsource rf_in 0 50
rload rf_out 0 50

.control
save v(done_l) v(code) v(cal_error_l) v(rext) v(xboard.chop_l) v(xboard.q_l)
tran 1n 3.32u
let done_trace = v(done_l)
let done_level = done_trace[length(done_trace) - 1] gt 0.9
let error_trace = v(cal_error_l)
let cal_error = error_trace[length(error_trace) - 1] gt 0.9
let rext_trace = v(rext)
let rext_volts = rext_trace[length(rext_trace) - 1]

* RESULT OF EACH CONVERSION
* Read as in the calibrate deck, from the last trial and the decision that clears its bit 0.
meas tran chop_rise when v(xboard.chop_l)=0.9 rise=1
meas tran done_rise when v(done_l)=0.9 rise=1
let plain_at = chop_rise - 2n
let chopped_at = done_rise - 2n
meas tran plain_trial find v(code) at=$&plain_at
meas tran plain_q find v(xboard.q_l) at=$&plain_at
meas tran chopped_trial find v(code) at=$&chopped_at
meas tran chopped_q find v(xboard.q_l) at=$&chopped_at
let code_plain = plain_trial - (plain_q gt 0.9)
let code_chopped = chopped_trial - (chopped_q gt 0.9)

let code_trace = v(code)
let code = code_trace[length(code_trace) - 1]
print done_level
print cal_error
print code
print code_plain
print code_chopped
print rext_volts
.endc
.end
