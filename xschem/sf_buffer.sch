v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=isf}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
T {FOLLOWER} 0 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M5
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
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=out}
T {follower, body tied to its source in its own p-well} 40 -560 0 0 0.2 0.2 {}
T {SINK} 500 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M6
W=98
L=0.15
nf=49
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
C {lab_pin.sym} 520 -530 0 1 {name=l5 lab=out}
C {lab_pin.sym} 480 -500 0 0 {name=l6 lab=isf}
C {lab_pin.sym} 520 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 -500 0 1 {name=l8 lab=vss}
T {sink, 49 x isf so it keeps 4.3 mA at 90 uA and ss, -20 C} 540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MD6
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 520 -280 0 1 {name=l9 lab=isf}
C {lab_pin.sym} 480 -250 0 0 {name=l10 lab=isf}
C {lab_pin.sym} 520 -220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 -250 0 1 {name=l12 lab=vss}
