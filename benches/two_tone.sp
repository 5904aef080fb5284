{{HELD}}

* TWO TONES THROUGH 50 OHM
vtone1 emf1 0 sin(0 {{AMPLITUDE}} {{F1}})
vtone2 emf emf1 sin(0 {{AMPLITUDE}} {{F2}})
rsource emf rf_in 50
rload rf_out 0 50

.control
save v(rf_out)
tran 2p {{STOP}} 0 2p
write {{RAW}} v(rf_out)
.endc
