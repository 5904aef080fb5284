{{HELD}}

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 400 0.05g 20g
let Rbase = 50
wrs2p {{TOUCHSTONE}}
.endc
