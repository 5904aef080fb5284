RC ladder for the raw-file reader tests
vin in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 5n 10n)
r1 in a 1k
c1 a 0 1p
r2 a out 1k
c2 out 0 1p
.control
set filetype=binary
ac dec 10 1meg 10g
tran 10p 4n
write rc_binary.raw ac1.all tran1.all
set filetype=ascii
write rc_ascii.raw ac1.all tran1.all
.endc
.end
