fillband-lna core: replica A transconductance at its design current, biased through the core's own Mb
.param vdd=1.8 ibias=100u vdrain=1.1

vdd vdd 0 {vdd}
vss vss 0 0

* CORE
xcore g1 s1 x1 s2 g2c d1 g3 s3 x2 s4 g4c d3 vb ib3 vc vbp vbm ra rb vdd vss lna_core

* BIAS: the bench current sets vb, both replica gates follow it
ib vdd vb {ibias}
ib3 vdd ib3 {ibias}
vgp vbp vb dc 0 ac 1
vgm vbm vb 0

* DRAINS HELD, as the sense mirror's diodes hold them
vra ra 0 {vdrain}
vrb rb 0 {vdrain}
vs1 s1 0 0
vx1 x1 s2 0
vs2 x1 0 1.0
vd1 d1 0 {vdd}
vg2 g2c 0 {vdd}
vs3 s3 0 0
vx2 x2 s4 0
vs4 x2 0 1.0
vd3 d3 0 {vdd}
vg4 g4c 0 {vdd}

.control
op
let replica_ma = -i(vra) * 1e3
let m1_ratio = -i(vs1) / i(vra)
echo "replica_ma = $&replica_ma"
echo "m1_over_replica = $&m1_ratio"
echo "vb_v = $&v(vb)"
ac lin 1 1k 1k
let gm = mag(i(vra)) * 1e3
echo "replica_gm_ms = $&gm"
.endc
.end
