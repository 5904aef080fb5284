{{HELD}}

* ONE TONE THROUGH 50 OHM
vtone emf 0 sin(0 {{AMPLITUDE}} {{FREQ}})
rsource emf rf_in 50
rload rf_out 0 50

.control
save v(rf_out)
tran 2p {{STOP}} 0 2p
write {{RAW}} v(rf_out)
.endc
