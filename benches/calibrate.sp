* SUPPLY, CLOCK, RESET, THE IP AND ITS LOGIC
xboard rf_in rf_out supply done_l code cal_error_l rext calibration_board
rext rext 0 {rext_nom*rext_scale}
rsource rf_in 0 50
rload rf_out 0 50

.control
save v(done_l) v(code) v(xboard.chop_l) v(xboard.q_l)
tran 1n 3.32u
let done_trace = v(done_l)
let done_level = done_trace[length(done_trace) - 1] gt 0.85

* RESULT OF EACH CONVERSION
* A pass ends on the clock edge that raises chop (plain) or done (chopped). Just before it the code
* pins still show the last trial, with bit 0 set, and q_l holds the decision that clears it.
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
print code
print code_plain
print code_chopped
.endc
