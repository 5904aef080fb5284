* SUPPLY, CLOCK, RESET, THE IP AND ITS LOGIC
xboard rf_in rf_out supply done_l code calibration_board
rsource rf_in 0 50
rload rf_out 0 50

.control
save v(done_l) v(code)
tran 1n 3.32u
let done_trace = v(done_l)
let done_level = done_trace[length(done_trace) - 1] gt 0.85
let code_trace = v(code)
let code = code_trace[length(code_trace) - 1]
print done_level
print code
.endc
