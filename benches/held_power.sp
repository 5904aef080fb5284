{{HELD}}

* SOURCE AND LOAD
rsource rf_in 0 50
rload rf_out 0 50

.control
op
let power_held_mw = -1000 * v(vdd) * i(vsupply)
let iref_ua = 1e6 * @m.xdut.xref.xmpd.msky130_fd_pr__pfet_01v8[id]
print power_held_mw iref_ua
.endc
