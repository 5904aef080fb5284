{{HELD}}

* SOURCE AND LOAD
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50
rload rf_out 0 50

.control
noise v(rf_out) vsource lin 35 3.1g 4.8g
setplot noise1
write {{RAW}} inoise_spectrum
.endc
