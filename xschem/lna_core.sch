v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=g1}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=s1}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=x1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=s2}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=g2c}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=d1}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=g3}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=s3}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=x2}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=s4}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=g4c}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=d3}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=vb}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=ib3}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=vc}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=vbp}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=vbm}
C {iopin.sym} -400 -90 0 0 {name=p18 lab=ra}
C {iopin.sym} -400 -60 0 0 {name=p19 lab=rb}
C {iopin.sym} -400 -30 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p21 lab=vss}
T {STAGE 1} 0 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1
W=240
L=0.15
nf=48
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
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
T {input device, about 10 uA/um} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
W=135
L=0.15
nf=27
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
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {stage-1 cascode} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RD2
W=3.3
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=g2c}
C {lab_pin.sym} 0 30 0 1 {name=l10 lab=g2}
T {About 24 ohm. Keeps the conductance at s2 positive to 20 GHz with the gate coil.} 40 -60 0 0 0.2 0.2 {}
T {STAGE 2} 500 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M3
W=125
L=0.15
nf=25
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
C {lab_pin.sym} 520 -530 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 480 -500 0 0 {name=l12 lab=g3}
C {lab_pin.sym} 520 -470 0 1 {name=l13 lab=s3}
C {lab_pin.sym} 520 -500 0 1 {name=l14 lab=vss}
T {stage-2 input, about 15 uA/um} 540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M4
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 520 -280 0 1 {name=l15 lab=d3}
C {lab_pin.sym} 480 -250 0 0 {name=l16 lab=g4}
C {lab_pin.sym} 520 -220 0 1 {name=l17 lab=s4}
C {lab_pin.sym} 520 -250 0 1 {name=l18 lab=vss}
T {stage-2 cascode} 540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 0 0 0 {name=RD4
W=2.04
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=g4c}
C {lab_pin.sym} 500 30 0 1 {name=l20 lab=g4}
T {About 39 ohm, for the same reason at s4. 24 ohm lets it dip below zero near 19 GHz.} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=CX2 model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 500 280 0 1 {name=l22 lab=vss}
T {Lets the stage-2 transformer damp the load. With x2 left bare the tank keeps a Q near 10.} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=CD3 model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l23 lab=d3}
C {lab_pin.sym} 500 530 0 1 {name=l24 lab=vss}
T {Holds the stage-2 tank in band. Without it the follower sees an inductive gate above 6 GHz and K falls below 1.} 540 440 0 0 0.2 0.2 {}
T {M1 GATE BIAS} 1000 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MB
W=8
L=0.15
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
C {lab_pin.sym} 1020 -530 0 1 {name=l25 lab=vb}
C {lab_pin.sym} 980 -500 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 1020 -470 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 -500 0 1 {name=l28 lab=vss}
T {1/30 of M1} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RF1
W=1.41
L=85.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -280 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 1000 -220 0 1 {name=l30 lab=vbf}
C {lab_pin.sym} 980 -250 0 0 {name=l31 lab=vss}
T {gate filter} 1040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CF1 model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l32 lab=vbf}
C {lab_pin.sym} 1000 30 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=RF2
W=1.41
L=85.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 220 0 1 {name=l34 lab=vbf}
C {lab_pin.sym} 1000 280 0 1 {name=l35 lab=g1}
C {lab_pin.sym} 980 250 0 0 {name=l36 lab=vss}
T {M3 GATE BIAS} 1500 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MB3
W=5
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
C {lab_pin.sym} 1520 -530 0 1 {name=l37 lab=ib3}
C {lab_pin.sym} 1480 -500 0 0 {name=l38 lab=ib3}
C {lab_pin.sym} 1520 -470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 -500 0 1 {name=l40 lab=vss}
T {1/25 of M3} 1540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -250 0 0 {name=RF3
W=1.41
L=85.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -280 0 1 {name=l41 lab=ib3}
C {lab_pin.sym} 1500 -220 0 1 {name=l42 lab=ibf}
C {lab_pin.sym} 1480 -250 0 0 {name=l43 lab=vss}
T {gate filter} 1540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CF2 model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l44 lab=ibf}
C {lab_pin.sym} 1500 30 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=RF4
W=1.41
L=85.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 220 0 1 {name=l46 lab=ibf}
C {lab_pin.sym} 1500 280 0 1 {name=l47 lab=g3}
C {lab_pin.sym} 1480 250 0 0 {name=l48 lab=vss}
T {CASCODE BIAS} 2000 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -500 0 0 {name=RVC
W=1.41
L=56.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2000 -470 0 1 {name=l50 lab=vc}
C {lab_pin.sym} 1980 -500 0 0 {name=l51 lab=vss}
T {stack feed} 2040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MC1
W=4
L=0.5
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
C {lab_pin.sym} 2020 -280 0 1 {name=l52 lab=vc}
C {lab_pin.sym} 1980 -250 0 0 {name=l53 lab=vc}
C {lab_pin.sym} 2020 -220 0 1 {name=l54 lab=vcm}
C {lab_pin.sym} 2020 -250 0 1 {name=l55 lab=vss}
T {cascode bias stack} 2040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MC2
W=4
L=0.5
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
C {lab_pin.sym} 2020 -30 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 1980 0 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 2020 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=CVC model=cap_mim_m3_1 W=80.0 L=80.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 1 {name=l60 lab=vc}
C {lab_pin.sym} 2000 280 0 1 {name=l61 lab=vss}
T {cascode bias bypass} 2040 190 0 0 0.2 0.2 {}
T {REPLICA A} 2500 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -500 0 0 {name=MRA
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 2520 -530 0 1 {name=l62 lab=xa}
C {lab_pin.sym} 2480 -500 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 2520 -470 0 1 {name=l64 lab=sa}
C {lab_pin.sym} 2520 -500 0 1 {name=l65 lab=vss}
T {replica, M1/4} 2540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=MCA
W=45
L=0.15
nf=9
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
C {lab_pin.sym} 2520 -280 0 1 {name=l66 lab=ra}
C {lab_pin.sym} 2480 -250 0 0 {name=l67 lab=vc}
C {lab_pin.sym} 2520 -220 0 1 {name=l68 lab=xa}
C {lab_pin.sym} 2520 -250 0 1 {name=l69 lab=vss}
T {wider than M2/4 so xa sits at x1 with ra at 1 V} 2540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 0 0 0 {name=RRA
W=7.9
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l70 lab=sa}
C {lab_pin.sym} 2500 30 0 1 {name=l71 lab=vss}
T {four times the DC resistance of Ls1} 2540 -60 0 0 0.2 0.2 {}
T {REPLICA B} 3000 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -500 0 0 {name=MRB
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 3020 -530 0 1 {name=l72 lab=xb}
C {lab_pin.sym} 2980 -500 0 0 {name=l73 lab=vbm}
C {lab_pin.sym} 3020 -470 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 3020 -500 0 1 {name=l75 lab=vss}
T {replica, M1/4} 3040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=MCB
W=45
L=0.15
nf=9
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
C {lab_pin.sym} 3020 -280 0 1 {name=l76 lab=rb}
C {lab_pin.sym} 2980 -250 0 0 {name=l77 lab=vc}
C {lab_pin.sym} 3020 -220 0 1 {name=l78 lab=xb}
C {lab_pin.sym} 3020 -250 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 3000 0 0 0 {name=RRB
W=7.9
L=1.65
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l80 lab=sb}
C {lab_pin.sym} 3000 30 0 1 {name=l81 lab=vss}
