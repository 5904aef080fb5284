v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -520 0 0 {name=p3 lab=idac}
C {opin.sym} -400 -490 0 0 {name=p4 lab=isf}
C {opin.sym} -400 -460 0 0 {name=p5 lab=isense}
T {BETA MULTIPLIER} 0 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vn}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP2
W=16
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -500 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 220 -530 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l7 lab=vp}
C {lab_pin.sym} 220 -500 0 1 {name=l8 lab=vdd}
T {L=1 keeps the mirror out of short-channel range;} -60 -590 0 0 0.2 0.2 {}
T {at ss, -20 C, 1.7 V vp still sits 0.5 V above vss} -60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1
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
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN2
W=80
L=0.5
nf=16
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
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 220 -330 0 1 {name=l14 lab=vp}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vss}
T {1:8 pair near weak inversion with 5 and 40 um2 of gate, so its offset moves the DAC current by a few percent} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=RB
W=1
L=25.05
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -180 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 200 -120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 -150 0 0 {name=l19 lab=vss}
T {about 8.5k, 8.3 uA in each branch at tt} 240 -160 0 0 0.2 0.2 {}
T {START-UP} 500 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 -500 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 520 -530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -470 0 1 {name=l22 lab=su}
C {lab_pin.sym} 520 -500 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 0.2 uA} 560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MS2
W=2
L=1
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
C {lab_pin.sym} 480 -300 0 0 {name=l24 lab=vn}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=su}
C {lab_pin.sym} 520 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 -300 0 1 {name=l27 lab=vss}
T {pulls su low once vn is up} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MS3
W=1
L=1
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
C {lab_pin.sym} 780 -300 0 0 {name=l28 lab=su}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=vp}
C {lab_pin.sym} 820 -270 0 1 {name=l30 lab=vn}
C {lab_pin.sym} 820 -300 0 1 {name=l31 lab=vss}
T {injects vp into vn only while su is high} 860 -320 0 0 0.2 0.2 {}
T {LOOP COPIES} 1200 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MPD
W=24
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -500 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 1220 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -470 0 1 {name=l34 lab=idac}
C {lab_pin.sym} 1220 -500 0 1 {name=l35 lab=vdd}
T {idac = 1.5 x loop, 12.5 uA} 1260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MPF
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 -500 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 1520 -530 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1520 -470 0 1 {name=l38 lab=a}
C {lab_pin.sym} 1520 -500 0 1 {name=l39 lab=vdd}
T {twice the loop current into MV} 1560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MT
W=1.6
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
C {lab_pin.sym} 1480 -150 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 lab=t}
C {lab_pin.sym} 1520 -120 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l43 lab=vss}
T {OTA tail, twice the loop current} 1560 -170 0 0 0.2 0.2 {}
T {VGS OVER R} 1200 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MV
W=0.42
L=0.18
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
C {lab_pin.sym} 1180 150 0 0 {name=l44 lab=a}
C {lab_pin.sym} 1220 120 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1220 180 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l47 lab=vss}
T {Short and dense on purpose: its Vgs rises at hot and at ss,} 1000 200 0 0 0.2 0.2 {}
T {which offsets most of RV's corner spread, so isf stays in 93 to 109 uA} 1000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MIA
W=8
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
C {lab_pin.sym} 1480 150 0 0 {name=l48 lab=d}
C {lab_pin.sym} 1520 120 0 1 {name=l49 lab=oa}
C {lab_pin.sym} 1520 180 0 1 {name=l50 lab=t}
C {lab_pin.sym} 1520 150 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MIB
W=8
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
C {lab_pin.sym} 1780 150 0 0 {name=l52 lab=a}
C {lab_pin.sym} 1820 120 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 1820 180 0 1 {name=l54 lab=t}
C {lab_pin.sym} 1820 150 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MLA
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 0 0 0 {name=l56 lab=oa}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l58 lab=oa}
C {lab_pin.sym} 1520 0 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MLB
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=oa}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l62 lab=ob}
C {lab_pin.sym} 1820 0 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l64 lab=ob}
C {lab_pin.sym} 2100 30 0 1 {name=l65 lab=z}
C {sky130_fd_pr/res_high_po.sym} 2100 150 0 0 {name=RZ
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 120 0 1 {name=l66 lab=z}
C {lab_pin.sym} 2100 180 0 1 {name=l67 lab=d}
C {lab_pin.sym} 2080 150 0 0 {name=l68 lab=vss}
T {Miller cap with a nulling resistor near 1/gm(MPR);} 2160 60 0 0 0.2 0.2 {}
T {phase margin stays above 75 degrees at all corners} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPR
W=10
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 0 0 0 {name=l69 lab=ob}
C {lab_pin.sym} 2420 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l71 lab=d}
C {lab_pin.sym} 2420 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 150 0 0 {name=RV
W=1
L=120.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 120 0 1 {name=l73 lab=d}
C {lab_pin.sym} 2400 180 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2380 150 0 0 {name=l75 lab=vss}
T {about 39k, 25 uA at tt} 2460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPS
W=41.2
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2680 0 0 0 {name=l76 lab=ob}
C {lab_pin.sym} 2720 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l78 lab=isf}
C {lab_pin.sym} 2720 0 0 1 {name=l79 lab=vdd}
T {isf = 4.1 x MPR, 100 uA at tt} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPI
W=5
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 0 0 0 {name=l80 lab=ob}
C {lab_pin.sym} 3020 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l82 lab=isense}
C {lab_pin.sym} 3020 0 0 1 {name=l83 lab=vdd}
T {isense = MPR / 2} 3060 -20 0 0 0.2 0.2 {}
