v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -2600 0 0 {name=p1 lab=iin}
C {ipin.sym} -400 -2570 0 0 {name=p2 lab=code4}
C {ipin.sym} -400 -2540 0 0 {name=p3 lab=code3}
C {ipin.sym} -400 -2510 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -2480 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 -2450 0 0 {name=p6 lab=code0}
C {opin.sym} -400 -2420 0 0 {name=p7 lab=vb}
C {opin.sym} -400 -2390 0 0 {name=p8 lab=ib3}
C {iopin.sym} -400 -2360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -2330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MUD
W=4.5
L=2
nf=4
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
T {4.5/2: one unit is 2/9 of iin} 45 388 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=iin}
C {lab_pin.sym} 20 400 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSD
W=4.5
L=0.15
nf=4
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
T {dummy switch, always on, so MUD sees the same source drop} 45 588 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 600 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MUF
W=2
L=2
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
T {two units always on: K = 2} 565 388 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 400 0 0 {name=l7 lab=iin}
C {lab_pin.sym} 540 400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MSF
W=2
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
C {lab_pin.sym} 500 600 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MU4
W=16
L=2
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
T {binary units, 1 um each, L = 2 um for matching} 1085 388 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 400 0 0 {name=l12 lab=iin}
C {lab_pin.sym} 1060 400 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MS4
W=16
L=0.15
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
C {lab_pin.sym} 1020 600 0 0 {name=l14 lab=code4}
C {lab_pin.sym} 1060 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MU3
W=8
L=2
nf=8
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
C {lab_pin.sym} 1540 400 0 0 {name=l17 lab=iin}
C {lab_pin.sym} 1580 400 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MS3
W=8
L=0.15
nf=8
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
C {lab_pin.sym} 1540 600 0 0 {name=l19 lab=code3}
C {lab_pin.sym} 1580 630 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MU2
W=4
L=2
nf=4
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
C {lab_pin.sym} 2060 400 0 0 {name=l22 lab=iin}
C {lab_pin.sym} 2100 400 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MS2
W=4
L=0.15
nf=4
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
C {lab_pin.sym} 2060 600 0 0 {name=l24 lab=code2}
C {lab_pin.sym} 2100 630 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MU1
W=2
L=2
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
C {lab_pin.sym} 2580 400 0 0 {name=l27 lab=iin}
C {lab_pin.sym} 2620 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MS1
W=2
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
C {lab_pin.sym} 2580 600 0 0 {name=l29 lab=code1}
C {lab_pin.sym} 2620 630 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2620 600 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 0 {name=MU0
W=1
L=2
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
C {lab_pin.sym} 3100 400 0 0 {name=l32 lab=iin}
C {lab_pin.sym} 3140 400 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 600 0 0 {name=MS0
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
C {lab_pin.sym} 3100 600 0 0 {name=l34 lab=code0}
C {lab_pin.sym} 3140 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3140 600 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=MPS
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
T {32/1 diode} 3685 -12 0 0 0.15 0.15 {}
C {lab_pin.sym} 3660 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 3660 0 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 0 0 0 {name=MPB
W=80
L=1
nf=20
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
T {2.5x MPS into Mb} 4205 -12 0 0 0.15 0.15 {}
C {lab_pin.sym} 4180 30 0 1 {name=l39 lab=vb}
C {lab_pin.sym} 4180 -30 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 4180 0 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4680 0 0 0 {name=MP3
W=46
L=1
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
T {1.4x MPS into M3's diode, beside the fixed floor from bias_ref} 4725 -12 0 0 0.15 0.15 {}
C {lab_pin.sym} 4700 30 0 1 {name=l42 lab=ib3}
C {lab_pin.sym} 4700 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 4700 0 0 1 {name=l44 lab=vdd}
N 20 430 60 430 {lab=sd}
N 20 570 60 570 {lab=sd}
N 60 430 60 570 {lab=sd}
N 540 370 592 370 {lab=sum}
N 592 -120 592 370 {lab=sum}
N 1060 370 1112 370 {lab=sum}
N 1112 -120 1112 370 {lab=sum}
N 1580 370 1632 370 {lab=sum}
N 1632 -120 1632 370 {lab=sum}
N 2100 370 2152 370 {lab=sum}
N 2152 -120 2152 370 {lab=sum}
N 2620 370 2672 370 {lab=sum}
N 2672 -120 2672 370 {lab=sum}
N 3140 370 3192 370 {lab=sum}
N 3620 0 3192 0 {lab=sum}
N 3192 -120 3192 0 {lab=sum}
N 3192 0 3192 370 {lab=sum}
N 3660 30 3700 30 {lab=sum}
N 4140 0 3700 0 {lab=sum}
N 3700 -120 3700 0 {lab=sum}
N 3700 0 3700 30 {lab=sum}
N 4660 0 4220 0 {lab=sum}
N 4220 -120 4220 0 {lab=sum}
N 592 -120 1112 -120 {lab=sum}
N 1112 -120 1632 -120 {lab=sum}
N 1632 -120 2152 -120 {lab=sum}
N 2152 -120 2672 -120 {lab=sum}
N 2672 -120 3192 -120 {lab=sum}
N 3192 -120 3700 -120 {lab=sum}
N 3700 -120 4220 -120 {lab=sum}
N 540 430 580 430 {lab=sf}
N 540 570 580 570 {lab=sf}
N 580 430 580 570 {lab=sf}
N 1060 430 1100 430 {lab=s4}
N 1060 570 1100 570 {lab=s4}
N 1100 430 1100 570 {lab=s4}
N 1580 430 1620 430 {lab=s3}
N 1580 570 1620 570 {lab=s3}
N 1620 430 1620 570 {lab=s3}
N 2100 430 2140 430 {lab=s2}
N 2100 570 2140 570 {lab=s2}
N 2140 430 2140 570 {lab=s2}
N 2620 430 2660 430 {lab=s1}
N 2620 570 2660 570 {lab=s1}
N 2660 430 2660 570 {lab=s1}
N 3140 430 3180 430 {lab=s0}
N 3140 570 3180 570 {lab=s0}
N 3180 430 3180 570 {lab=s0}
T {BIAS DAC} 0 -260 0 0 0.4 0.4 {}
T {Current into vb is 2.5 iin (2 + code)/4.5, so mid-scale (code 16) gives 10 iin and the span from code 0 to 31 is 16.5.} 0 -230 0 0 0.2 0.2 {}
