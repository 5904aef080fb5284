{{HELD}}

* SOURCE AND LOAD
rsource rf_in 0 50
rload rf_out 0 50

.control
op
let v_s2 = v({{NODE_S2}})
let v_s4 = v({{NODE_S4}})
let v_follower = v({{NODE_FOLLOWER}})
print v_s2
print v_s4
print v_follower
let sink_ma = 1000 * @{{DEVICE_SINK}}[id]
print sink_ma
.endc
