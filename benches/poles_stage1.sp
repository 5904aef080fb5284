{{HELD}}

* SOURCE AND LOAD
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50
rload rf_out 0 50

.control
{{CHANGES}}
save v(emf) v({{NODE}})
ac lin {{POINTS}} {{LOW}} {{HIGH}}
write {{RAW}} v(emf) v({{NODE}})
.endc
