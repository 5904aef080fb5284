v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=in}
C {opin.sym} -600 -770 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=isf}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=vss}
T {FOLLOWER AND SINK} 0 -420 0 0 0.4 0.4 {}
T {follower, body on its source in its own p-well} 240 -290 0 0 0.2 0.2 {}
T {sink, 30 x isf; L = 0.5 so that the 1:30 mirror holds 1% at one sigma} 240 40 0 0 0.2 0.2 {}
T {diode, 5 um2 of gate for matching, same L as M6} -330 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M5
W=200
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M6
W=300
L=0.5
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MD6
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l2 lab=in}
N 220 -220 220 -150 {lab=out}
N 220 -250 220 -150 {lab=out}
N 220 -30 220 -150 {lab=out}
N 220 -150 320 -150 {lab=out}
C {lab_pin.sym} 320 -150 0 1 {name=l3 lab=out}
N 180 0 180 -60 {lab=isf}
N -80 -30 -80 -60 {lab=isf}
N -120 0 -120 -60 {lab=isf}
N -200 -60 -120 -60 {lab=isf}
N -120 -60 -80 -60 {lab=isf}
N -80 -60 180 -60 {lab=isf}
C {lab_pin.sym} -200 -60 0 0 {name=l4 lab=isf}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=vss}
