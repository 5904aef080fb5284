{{HELD}}

* SOURCE AND LOAD
rsource rf_in 0 50
rload rf_out 0 50

* KICK
* Each node is held 50 mV off its operating point while that point is found, and released at t = 0.
.ic v({{NODE_S2}})={{V_S2}} v({{NODE_S4}})={{V_S4}} v({{NODE_FOLLOWER}})={{V_FOLLOWER}}

.control
save v(rf_out)
tran 2p 12n 0 2p
write {{RAW}} v(rf_out)
.endc
