v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {opin.sym} -600 -740 0 0 {name=p3 lab=idac}
C {opin.sym} -600 -710 0 0 {name=p4 lab=isf}
C {opin.sym} -600 -680 0 0 {name=p5 lab=isense}
C {opin.sym} -600 -650 0 0 {name=p6 lab=ifloor}
T {BETA MULTIPLIER} -60 -480 0 0 0.4 0.4 {}
T {1:8 pair near weak inversion with 5 and 40 um2 of gate, so its offset moves the DAC current by a few percent} -60 220 0 0 0.2 0.2 {}
T {START-UP} 360 -480 0 0 0.4 0.4 {}
T {weak pull-up} 440 -340 0 0 0.2 0.2 {}
T {MS3 pulls vn up from vp only while su is high} 360 80 0 0 0.2 0.2 {}
T {COPIES} 760 -480 0 0 0.4 0.4 {}
T {MV is dense so its VGS rises at hot and at ss;} 760 80 0 0 0.2 0.2 {}
T {four times the gate area of 0.42/0.18 for matching} 760 100 0 0 0.2 0.2 {}
T {VGS OVER R} 1160 -480 0 0 0.4 0.4 {}
T {OTA tail} 1740 110 0 0 0.2 0.2 {}
T {CC with RZ near 1/gm of MPR keeps the loop's phase margin over 45 degrees} 1480 220 0 0 0.2 0.2 {}
T {OUTPUTS} 1960 -480 0 0 0.4 0.4 {}
T {isf = 6.5 x MPR, 165 uA at tt} 2040 -380 0 0 0.2 0.2 {}
T {isense = MPR / 2} 2240 -360 0 0 0.2 0.2 {}
T {stage 2's floor current into ib3,} 2440 -380 0 0 0.2 0.2 {}
T {about half of M3 at tt, which no code moves} 2440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po.sym} 220 150 0 0 {name=RB
W=1
L=25.05
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS2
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPD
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPF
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MV
W=0.84
L=0.36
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MLA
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MLB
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIA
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MIB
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MT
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -170 0 0 {name=CC
model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1600 30 0 0 {name=RZ
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPR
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
C {sky130_fd_pr/res_high_po.sym} 1820 100 0 0 {name=RV
W=1
L=95.4
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPS
W=65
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MPI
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPF3
W=22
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
N 20 -270 60 -270 {lab=vn}
N 60 -270 60 -130 {lab=vn}
N 20 -30 60 -30 {lab=vn}
N 60 -30 60 -130 {lab=vn}
N -20 0 -40 0 {lab=vn}
N -40 0 -40 -130 {lab=vn}
N 180 0 160 0 {lab=vn}
N 160 0 160 -130 {lab=vn}
N 380 0 360 0 {lab=vn}
N 360 0 360 -130 {lab=vn}
N 620 30 680 30 {lab=vn}
N 680 30 680 -130 {lab=vn}
N 1680 150 1660 150 {lab=vn}
N 1660 150 1660 -130 {lab=vn}
N -40 -130 60 -130 {lab=vn}
N 60 -130 160 -130 {lab=vn}
N 160 -130 360 -130 {lab=vn}
N 360 -130 680 -130 {lab=vn}
N 680 -130 1660 -130 {lab=vn}
C {lab_wire.sym} -40 -130 0 0 {name=l1 lab=vn}
N -20 -300 -40 -300 {lab=vp}
N -40 -300 -40 -200 {lab=vp}
N 220 -270 260 -270 {lab=vp}
N 260 -270 260 -200 {lab=vp}
N 180 -300 160 -300 {lab=vp}
N 160 -300 160 -200 {lab=vp}
N 220 -30 260 -30 {lab=vp}
N 260 -30 260 -200 {lab=vp}
N 620 -30 660 -30 {lab=vp}
N 660 -30 660 -200 {lab=vp}
N 780 -300 760 -300 {lab=vp}
N 760 -300 760 -200 {lab=vp}
N 980 -300 960 -300 {lab=vp}
N 960 -300 960 -200 {lab=vp}
N -40 -200 160 -200 {lab=vp}
N 160 -200 260 -200 {lab=vp}
N 260 -200 660 -200 {lab=vp}
N 660 -200 760 -200 {lab=vp}
N 760 -200 960 -200 {lab=vp}
C {lab_wire.sym} -40 -200 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1220 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1420 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1820 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2020 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 -300 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2220 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2420 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2420 -300 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 200 150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1800 100 0 1 {name=l42 lab=vss}
N 220 30 280 30 {lab=nr}
N 280 30 280 90 {lab=nr}
N 220 120 250 120 {lab=nr}
N 250 120 250 90 {lab=nr}
N 250 90 280 90 {lab=nr}
C {lab_wire.sym} 250 90 0 0 {name=l43 lab=nr}
N 420 -270 460 -270 {lab=su}
N 460 -270 460 -60 {lab=su}
N 420 -30 460 -30 {lab=su}
N 460 -30 460 -60 {lab=su}
N 580 0 560 0 {lab=su}
N 560 0 560 -60 {lab=su}
N 460 -60 560 -60 {lab=su}
C {lab_wire.sym} 460 -60 0 0 {name=l44 lab=su}
C {lab_pin.sym} 820 -270 0 1 {name=l45 lab=idac}
N 1020 -270 1060 -270 {lab=a}
N 1060 -270 1060 -160 {lab=a}
N 1020 -30 1060 -30 {lab=a}
N 1060 -30 1060 -160 {lab=a}
N 980 0 960 0 {lab=a}
N 960 0 960 -160 {lab=a}
N 1380 0 1360 0 {lab=a}
N 1360 0 1360 -160 {lab=a}
N 960 -160 1060 -160 {lab=a}
N 1060 -160 1360 -160 {lab=a}
C {lab_wire.sym} 960 -160 0 0 {name=l46 lab=a}
N 1220 -270 1260 -270 {lab=oa}
N 1260 -270 1260 -220 {lab=oa}
N 1180 -300 1160 -300 {lab=oa}
N 1160 -300 1160 -220 {lab=oa}
N 1380 -300 1360 -300 {lab=oa}
N 1360 -300 1360 -220 {lab=oa}
N 1220 -30 1260 -30 {lab=oa}
N 1260 -30 1260 -220 {lab=oa}
N 1160 -220 1260 -220 {lab=oa}
N 1260 -220 1360 -220 {lab=oa}
C {lab_wire.sym} 1160 -220 0 0 {name=l47 lab=oa}
N 1420 -270 1460 -270 {lab=ob}
N 1460 -270 1460 -240 {lab=ob}
N 1420 -30 1460 -30 {lab=ob}
N 1460 -30 1460 -240 {lab=ob}
N 1600 -200 1630 -200 {lab=ob}
N 1630 -200 1630 -240 {lab=ob}
N 1780 -300 1760 -300 {lab=ob}
N 1760 -300 1760 -240 {lab=ob}
N 1980 -300 1960 -300 {lab=ob}
N 1960 -300 1960 -240 {lab=ob}
N 2180 -300 2160 -300 {lab=ob}
N 2160 -300 2160 -240 {lab=ob}
N 2380 -300 2360 -300 {lab=ob}
N 2360 -300 2360 -240 {lab=ob}
N 1460 -240 1630 -240 {lab=ob}
N 1630 -240 1760 -240 {lab=ob}
N 1760 -240 1960 -240 {lab=ob}
N 1960 -240 2160 -240 {lab=ob}
N 2160 -240 2360 -240 {lab=ob}
C {lab_wire.sym} 1460 -240 0 0 {name=l48 lab=ob}
N 1180 0 1160 0 {lab=d}
N 1160 0 1160 40 {lab=d}
N 1600 60 1650 60 {lab=d}
N 1650 60 1650 40 {lab=d}
N 1820 -270 1860 -270 {lab=d}
N 1860 -270 1860 40 {lab=d}
N 1820 70 1850 70 {lab=d}
N 1850 70 1850 40 {lab=d}
N 1160 40 1650 40 {lab=d}
N 1650 40 1850 40 {lab=d}
N 1850 40 1860 40 {lab=d}
C {lab_wire.sym} 1160 40 0 0 {name=l49 lab=d}
N 1220 30 1280 30 {lab=t}
N 1280 30 1280 90 {lab=t}
N 1420 30 1480 30 {lab=t}
N 1480 30 1480 90 {lab=t}
N 1720 120 1760 120 {lab=t}
N 1760 120 1760 90 {lab=t}
N 1280 90 1480 90 {lab=t}
N 1480 90 1760 90 {lab=t}
C {lab_wire.sym} 1280 90 0 0 {name=l50 lab=t}
N 1600 -140 1650 -140 {lab=z}
N 1650 -140 1650 -90 {lab=z}
N 1600 0 1630 0 {lab=z}
N 1630 0 1630 -90 {lab=z}
N 1630 -90 1650 -90 {lab=z}
C {lab_wire.sym} 1630 -90 0 0 {name=l51 lab=z}
C {lab_pin.sym} 2020 -270 0 1 {name=l52 lab=isf}
C {lab_pin.sym} 2220 -270 0 1 {name=l53 lab=isense}
C {lab_pin.sym} 2420 -270 0 1 {name=l54 lab=ifloor}
