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
C {iopin.sym} -600 -620 0 0 {name=p7 lab=rext}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=cal_en}
C {opin.sym} -600 -560 0 0 {name=p9 lab=ivref}
T {BETA MULTIPLIER} -60 -480 0 0 0.4 0.4 {}
T {1:8 pair near weak inversion with 5 and 40 um2 of gate, so its offset moves the DAC current by a few percent} -60 220 0 0 0.2 0.2 {}
T {START-UP} 360 -480 0 0 0.4 0.4 {}
T {weak pull-up} 440 -340 0 0 0.2 0.2 {}
T {MS3 pulls vn up from vp only while su is high} 360 80 0 0 0.2 0.2 {}
T {COPIES} 760 -480 0 0 0.4 0.4 {}
T {MV is dense so its VGS rises at hot and at ss; 1.68/0.72 for matching,} 760 80 0 0 0.2 0.2 {}
T {since the sink reference taps its VGS} 760 100 0 0 0.2 0.2 {}
T {MPF feeds MV alone while cal_en is low; MPFB joins it during calibration} 760 120 0 0 0.2 0.2 {}
T {VGS OVER R} 1160 -480 0 0 0.4 0.4 {}
T {OTA tail} 1740 110 0 0 0.2 0.2 {}
T {CC with RZ near 1/gm of MPR keeps the loop's phase margin over 45 degrees} 1480 220 0 0 0.2 0.2 {}
T {OUTPUTS} 1960 -480 0 0 0.4 0.4 {}
T {isf during calibration = 6.5 x MPR, 165 uA at tt} 2040 -380 0 0 0.2 0.2 {}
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
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MV
W=1.68
L=0.72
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
C {sky130_fd_pr/res_high_po.sym} 1820 100 0 0 {name=RVA
W=2.85
L=234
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
N 1820 130 1820 160 {lab=tap}
C {lab_wire.sym} 1820 145 0 1 {name=l41 lab=tap}
C {sky130_fd_pr/res_high_po.sym} 1820 190 0 0 {name=RVB
W=2.85
L=26
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1820 220 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1800 190 0 1 {name=l56 lab=vss}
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
C {lab_pin.sym} 2020 -270 0 1 {name=l52 lab=isf_cal}
C {lab_pin.sym} 2220 -270 0 1 {name=l53 lab=isense}
C {lab_pin.sym} 2420 -270 0 1 {name=l54 lab=ifloor}
T {HAND-OVER} -20 440 0 0 0.4 0.4 {}
T {PIN REFERENCE} 1180 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MEP
W=1
L=0.15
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
N 20 730 60 730 {lab=cal_enb}
N -20 700 -80 700 {lab=cal_en}
C {lab_pin.sym} 20 670 0 1 {name=l_MEP_s lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l_MEP_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MEN
W=0.5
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
N 220 670 260 670 {lab=cal_enb}
N 180 700 120 700 {lab=cal_en}
C {lab_pin.sym} 220 730 0 1 {name=l_MEN_s lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l_MEN_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MSW
W=20
L=0.15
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
N 420 730 460 730 {lab=isf}
N 380 700 320 700 {lab=cal_enb}
N 420 670 480 670 {lab=isf_cal}
C {lab_pin.sym} 420 700 0 1 {name=l_MSW_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPFB
W=28
L=1
nf=7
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
N 620 730 660 730 {lab=mv_feed}
N 580 700 520 700 {lab=vp}
C {lab_pin.sym} 620 670 0 1 {name=l_MPFB_s lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l_MPFB_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MSF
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
model=pfet_01v8
spiceprefix=X
}
N 820 730 860 730 {lab=a}
N 780 700 720 700 {lab=cal_enb}
N 820 670 880 670 {lab=mv_feed}
C {lab_pin.sym} 820 700 0 1 {name=l_MSF_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MXT
W=0.9
L=0.5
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
N 1220 730 1260 730 {lab=ota_tail}
N 1180 700 1120 700 {lab=ob}
C {lab_pin.sym} 1220 670 0 1 {name=l_MXT_s lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l_MXT_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 700 0 0 {name=MXA
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1420 730 1460 730 {lab=ota_out}
N 1380 700 1340 700 {lab=ota_in}
C {lab_pin.sym} 1340 700 0 0 {name=l_MXA_g lab=ota_in}
N 1420 670 1480 670 {lab=ota_tail}
C {lab_pin.sym} 1420 700 0 1 {name=l_MXA_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 700 0 0 {name=MXB
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1620 730 1660 730 {lab=ota_mirror}
N 1580 700 1520 700 {lab=tap}
N 1620 670 1680 670 {lab=ota_tail}
C {lab_pin.sym} 1620 700 0 1 {name=l_MXB_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MXD
W=2
L=4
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
N 1820 670 1860 670 {lab=ota_mirror}
N 1780 700 1720 700 {lab=ota_mirror}
C {lab_pin.sym} 1820 730 0 1 {name=l_MXD_s lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l_MXD_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MXO
W=2
L=4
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
N 2020 670 2060 670 {lab=ota_out}
N 1980 700 1920 700 {lab=ota_mirror}
C {lab_pin.sym} 2020 730 0 1 {name=l_MXO_s lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l_MXO_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MXS
W=1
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
N 2220 670 2260 670 {lab=ota_out}
N 2180 700 2120 700 {lab=cal_en}
N 2220 730 2280 730 {lab=ota_mirror}
C {lab_pin.sym} 2220 700 0 1 {name=l_MXS_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=CX
model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
N 2400 670 2440 670 {lab=ota_out}
C {lab_pin.sym} 2400 730 0 1 {name=l_CX_bottom lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MXG
W=22
L=4
nf=11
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
N 2620 670 2660 670 {lab=pin_gate}
N 2580 700 2520 700 {lab=ota_out}
N 2620 730 2680 730 {lab=ceiling}
C {lab_pin.sym} 2620 700 0 1 {name=l_MXG_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MXC
W=21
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
N 2820 670 2860 670 {lab=ceiling}
N 2780 700 2720 700 {lab=vn}
C {lab_pin.sym} 2820 730 0 1 {name=l_MXC_s lab=vss}
C {lab_pin.sym} 2820 700 0 1 {name=l_MXC_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MXP
W=10
L=2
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
N 3020 730 3060 730 {lab=pin_gate}
N 2980 700 2920 700 {lab=pin_gate}
C {lab_pin.sym} 3020 670 0 1 {name=l_MXP_s lab=vdd}
C {lab_pin.sym} 3020 700 0 1 {name=l_MXP_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=MXU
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
model=pfet_01v8
spiceprefix=X
}
N 3220 730 3260 730 {lab=pin_gate}
N 3180 700 3120 700 {lab=cal_enb}
C {lab_pin.sym} 3220 670 0 1 {name=l_MXU_s lab=vdd}
C {lab_pin.sym} 3220 700 0 1 {name=l_MXU_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 700 0 0 {name=MXR
W=40
L=2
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
N 3420 730 3460 730 {lab=rext}
N 3380 700 3320 700 {lab=pin_gate}
C {lab_pin.sym} 3420 670 0 1 {name=l_MXR_s lab=vdd}
C {lab_pin.sym} 3420 700 0 1 {name=l_MXR_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MXF
W=120
L=2
nf=12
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
N 3620 730 3660 730 {lab=isf}
N 3580 700 3520 700 {lab=pin_gate}
C {lab_pin.sym} 3620 670 0 1 {name=l_MXF_s lab=vdd}
C {lab_pin.sym} 3620 700 0 1 {name=l_MXF_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 700 0 0 {name=MXV
W=13.5
L=2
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
N 3820 730 3860 730 {lab=a}
N 3780 700 3720 700 {lab=pin_gate}
C {lab_pin.sym} 3820 670 0 1 {name=l_MXV_s lab=vdd}
C {lab_pin.sym} 3820 700 0 1 {name=l_MXV_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=MXN
W=2.7
L=1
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
N 4020 730 4060 730 {lab=tap}
N 3980 700 3920 700 {lab=vp}
C {lab_pin.sym} 4020 670 0 1 {name=l_MXN_s lab=vdd}
C {lab_pin.sym} 4020 700 0 1 {name=l_MXN_b lab=vdd}
N 60 730 60 800 {lab=cal_enb}
N 260 670 260 800 {lab=cal_enb}
N 320 700 320 800 {lab=cal_enb}
N 720 700 720 800 {lab=cal_enb}
N 3120 700 3120 800 {lab=cal_enb}
N 60 800 3120 800 {lab=cal_enb}
C {lab_wire.sym} 60 800 0 0 {name=l_cal_enb lab=cal_enb}
N -80 700 -80 820 {lab=cal_en}
N 120 700 120 820 {lab=cal_en}
N 2120 700 2120 820 {lab=cal_en}
N -80 820 2120 820 {lab=cal_en}
C {lab_wire.sym} -80 820 0 0 {name=l_cal_en lab=cal_en}
N 460 730 460 840 {lab=isf}
N 3660 730 3660 840 {lab=isf}
N 460 840 3660 840 {lab=isf}
C {lab_wire.sym} 460 840 0 0 {name=l_isf lab=isf}
N 480 670 480 600 {lab=isf_cal}
C {lab_wire.sym} 480 600 0 0 {name=l_isf_cal lab=isf_cal}
N 660 730 660 580 {lab=mv_feed}
N 880 670 880 580 {lab=mv_feed}
N 660 580 880 580 {lab=mv_feed}
C {lab_wire.sym} 660 580 0 0 {name=l_mv_feed lab=mv_feed}
N 520 700 520 860 {lab=vp}
N 3920 700 3920 860 {lab=vp}
N 520 860 3920 860 {lab=vp}
C {lab_wire.sym} 520 860 0 0 {name=l_vp lab=vp}
N 860 730 860 880 {lab=a}
N 3860 730 3860 880 {lab=a}
N 860 880 3860 880 {lab=a}
C {lab_wire.sym} 860 880 0 0 {name=l_a lab=a}
N 1260 730 1260 560 {lab=ota_tail}
N 1480 670 1480 560 {lab=ota_tail}
N 1680 670 1680 560 {lab=ota_tail}
N 1260 560 1680 560 {lab=ota_tail}
C {lab_wire.sym} 1260 560 0 0 {name=l_ota_tail lab=ota_tail}
N 1120 700 1120 900 {lab=ob}
C {lab_wire.sym} 1120 900 0 0 {name=l_ob lab=ob}
N 1460 730 1460 540 {lab=ota_out}
N 2060 670 2060 540 {lab=ota_out}
N 2260 670 2260 540 {lab=ota_out}
N 2440 670 2440 540 {lab=ota_out}
N 2520 700 2520 540 {lab=ota_out}
N 1460 540 2520 540 {lab=ota_out}
C {lab_wire.sym} 1460 540 0 0 {name=l_ota_out lab=ota_out}
N 3460 730 3460 920 {lab=rext}
N 1320 920 3460 920 {lab=rext}
C {lab_wire.sym} 1320 920 0 0 {name=l_rext lab=rext}
N 1660 730 1660 940 {lab=ota_mirror}
N 1860 670 1860 940 {lab=ota_mirror}
N 1720 700 1720 940 {lab=ota_mirror}
N 1920 700 1920 940 {lab=ota_mirror}
N 2280 730 2280 940 {lab=ota_mirror}
N 1660 940 2280 940 {lab=ota_mirror}
C {lab_wire.sym} 1660 940 0 0 {name=l_ota_mirror lab=ota_mirror}
N 1520 700 1520 960 {lab=tap}
N 4060 730 4060 960 {lab=tap}
N 1520 960 4060 960 {lab=tap}
C {lab_wire.sym} 1520 960 0 0 {name=l_tap lab=tap}
N 2660 670 2660 980 {lab=pin_gate}
N 3060 730 3060 980 {lab=pin_gate}
N 2920 700 2920 980 {lab=pin_gate}
N 3260 730 3260 980 {lab=pin_gate}
N 3320 700 3320 980 {lab=pin_gate}
N 3520 700 3520 980 {lab=pin_gate}
N 3720 700 3720 980 {lab=pin_gate}
N 2660 980 3720 980 {lab=pin_gate}
C {lab_wire.sym} 2660 980 0 0 {name=l_pin_gate lab=pin_gate}
N 2680 730 2680 520 {lab=ceiling}
N 2860 670 2860 520 {lab=ceiling}
N 2680 520 2860 520 {lab=ceiling}
C {lab_wire.sym} 2680 520 0 0 {name=l_ceiling lab=ceiling}
N 2720 700 2720 1000 {lab=vn}
C {lab_wire.sym} 2720 1000 0 0 {name=l_vn lab=vn}
T {cal_enb low: MPS feeds isf and MPFB joins MPF} -20 1100 0 0 0.2 0.2 {}
T {OTA, hvt pair with bulks on vdd so ota_tail sits high enough for MXG's gate} 1180 1100 0 0 0.2 0.2 {}
T {MXS holds ota_out at the mirror level while cal_en is high, so MXG conducts into MXU} 1780 1130 0 0 0.2 0.2 {}
T {and the pin current is back within 0.5 us of done} 1780 1150 0 0 0.2 0.2 {}
T {MXC caps the current of MXP from the beta multiplier's vn, so a shorted pin draws at most about} 2580 1190 0 0 0.2 0.2 {}
T {1.5 times the sink current at tt} 2580 1210 0 0 0.2 0.2 {}
T {rext = tap, MXF into isf = 3 x MXR} 3380 1100 0 0 0.2 0.2 {}
T {MXV feeds MV from the pin current after calibration, so MV's density follows R_ext, not res_high_po} 3380 1130 0 0 0.2 0.2 {}
T {MXN adds a PTAT share of about 5% to the tap, which lifts the sink at hot corners} 3380 1150 0 0 0.2 0.2 {}
T {the sink goes as R_ext^-1.12; a new R_ext needs RVB's share of RVA + RVB scaled by the same ratio} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=MXI
W=4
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
N 4420 670 4460 670 {lab=rext}
N 4380 700 4320 700 {lab=cal_enb}
N 4420 730 4460 730 {lab=ota_in}
C {lab_pin.sym} 4460 670 0 1 {name=l_MXI_d lab=rext}
C {lab_pin.sym} 4320 700 0 0 {name=l_MXI_g lab=cal_enb}
C {lab_pin.sym} 4460 730 0 1 {name=l_MXI_s lab=ota_in}
C {lab_pin.sym} 4420 700 0 1 {name=l_MXI_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4640 700 0 0 {name=MXH
W=1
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
N 4660 670 4700 670 {lab=ota_in}
N 4620 700 4560 700 {lab=cal_en}
N 4660 730 4700 730 {lab=tap}
C {lab_pin.sym} 4700 670 0 1 {name=l_MXH_d lab=ota_in}
C {lab_pin.sym} 4560 700 0 0 {name=l_MXH_g lab=cal_en}
C {lab_pin.sym} 4700 730 0 1 {name=l_MXH_s lab=tap}
C {lab_pin.sym} 4660 700 0 1 {name=l_MXH_b lab=vss}
T {MXI joins the OTA to the pin only after calibration, and MXH holds its input at the tap meanwhile,} 4280 780 0 0 0.2 0.2 {}
T {so the OTA neither loads the pin nor carries the comparator's kick during the search} 4280 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MPV
W=72
L=1
nf=18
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
C {lab_pin.sym} 2780 -300 0 0 {name=l_MPV_g lab=vp}
C {lab_pin.sym} 2820 -330 0 1 {name=l_MPV_s lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=l_MPV_b lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l_MPV_d lab=vref_src}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MSV
W=4
L=0.15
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
C {lab_pin.sym} 2780 -100 0 0 {name=l_MSV_g lab=cal_enb}
C {lab_pin.sym} 2820 -130 0 1 {name=l_MSV_s lab=vref_src}
C {lab_pin.sym} 2820 -100 0 1 {name=l_MSV_b lab=vdd}
C {lab_pin.sym} 2820 -70 0 1 {name=l_MSV_d lab=ivref}
T {V_REF SHARE} 2760 -480 0 0 0.4 0.4 {}
T {MPV sources 0.6 of V_ref's current from vp, on only during calibration.} 2760 -440 0 0 0.2 0.2 {}
T {vp's current rises about 16% from 27 to 85 C against isense's, with little process or resistor corner in the ratio,} 2760 -420 0 0 0.2 0.2 {}
T {so the calibrated gm rises with temperature and makes up the gain that stage 2 and the follower lose} 2760 -400 0 0 0.2 0.2 {}
