v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2600 0 0 {name=p1 lab=vb}
C {opin.sym} -400 -2570 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -2540 0 0 {name=p3 lab=vbm}
C {iopin.sym} -400 -2510 0 0 {name=p4 lab=ra}
C {iopin.sym} -400 -2480 0 0 {name=p5 lab=rb}
C {opin.sym} -400 -2450 0 0 {name=p6 lab=rext}
C {opin.sym} -400 -2420 0 0 {name=p7 lab=vref}
C {ipin.sym} -400 -2390 0 0 {name=p8 lab=isense}
C {ipin.sym} -400 -2360 0 0 {name=p9 lab=chop}
C {ipin.sym} -400 -2330 0 0 {name=p10 lab=cal_en}
C {iopin.sym} -400 -2300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -2270 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1P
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=cal_en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MI1N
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
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=cal_en}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI2P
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
C {lab_pin.sym} -20 600 0 0 {name=l7 lab=chop}
C {lab_pin.sym} 20 570 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MI2N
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
C {lab_pin.sym} -20 800 0 0 {name=l10 lab=chop}
C {lab_pin.sym} 20 830 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MO1PA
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
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MO1PB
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
C {lab_pin.sym} 500 200 0 0 {name=l15 lab=chop}
C {lab_pin.sym} 540 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MO1NA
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
C {lab_pin.sym} 540 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MO1NB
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
C {lab_pin.sym} 500 600 0 0 {name=l19 lab=chop}
C {lab_pin.sym} 540 630 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MO2PA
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
C {lab_pin.sym} 1060 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MO2PB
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
C {lab_pin.sym} 1060 200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MO2NA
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
C {lab_pin.sym} 1060 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MO2NB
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
C {lab_pin.sym} 1060 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MI3P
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
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MI3N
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
C {lab_pin.sym} 1580 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MI4P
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
C {lab_pin.sym} 1580 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MI4N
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
C {lab_pin.sym} 1580 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=MEN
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
C {lab_pin.sym} 2100 1170 0 1 {name=l37 lab=isense}
C {lab_pin.sym} 2060 1200 0 0 {name=l38 lab=cal_en}
C {lab_pin.sym} 2100 1200 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=MN0
W=8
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
T {L = 2 um: the copies of isense set n} 2125 1388 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 1430 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2100 1400 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1600 0 0 {name=MNOFF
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
C {lab_pin.sym} 2100 1630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2100 1600 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1600 0 0 {name=MNK
W=8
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
C {lab_pin.sym} 3140 1630 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 3140 1600 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MNP
W=8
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
C {lab_pin.sym} 2620 1430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1400 0 0 {name=MNXB
W=4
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
C {lab_pin.sym} 4700 1430 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 4700 1400 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MPD
W=32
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
C {lab_pin.sym} 2620 970 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2620 1000 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPOFF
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2580 800 0 0 {name=l52 lab=cal_en}
C {lab_pin.sym} 2620 770 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2620 800 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1000 0 0 {name=MPT
W=32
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
T {32/2 like MPD and MNXP, so MPR matches the string source} 3165 988 0 0 0.15 0.15 {}
C {lab_pin.sym} 3140 970 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3140 1000 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1000 0 0 {name=MPR
W=64
L=2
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
T {2 units of MPT: V_ref leg, beside bias_ref's ivref} 3685 988 0 0 0.15 0.15 {}
C {lab_pin.sym} 3660 1030 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 3660 970 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 3660 1000 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1000 0 0 {name=MNXP
W=32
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
C {lab_pin.sym} 4180 970 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 4180 1000 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3120 1200 0 0 {name=RH
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
T {one unit each side: dV = 2 isense R} 3165 1188 0 0 0.15 0.15 {}
C {lab_pin.sym} 3100 1200 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 3120 1170 0 1 {name=l63 lab=vb}
C {sky130_fd_pr/res_high_po.sym} 3120 1400 0 0 {name=RL
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 1400 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 3120 1430 0 1 {name=l65 lab=vb}
C {sky130_fd_pr/res_high_po.sym} 3640 1200 0 0 {name=RV0
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
T {n = 15 at 27 C with RH and RL} 3685 1188 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 1200 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 3640 1230 0 1 {name=l67 lab=vref}
C {sky130_fd_pr/res_high_po.sym} 3640 1400 0 0 {name=RV1
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3620 1400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 2000 0 0 {name=RV2
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3620 2000 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 2200 0 0 {name=RV3
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3620 2200 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 2400 0 0 {name=RV4
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3620 2400 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3640 2600 0 0 {name=RV5
W=1.41
L=8.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3620 2600 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 3640 2570 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 2000 0 0 {name=CREF
model=cap_mim_m3_1
W=31
L=31
MF=1
spiceprefix=X}
T {2 pF holds V_ref against kickback} 4205 1988 0 0 0.15 0.15 {}
C {lab_pin.sym} 4160 1970 0 1 {name=l74 lab=vref}
C {lab_pin.sym} 4160 2030 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1000 0 0 {name=MT1N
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
C {lab_pin.sym} 5220 1030 0 1 {name=l76 lab=vbp}
C {lab_pin.sym} 5220 1000 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1200 0 0 {name=MT1P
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
C {lab_pin.sym} 5220 1170 0 1 {name=l78 lab=vbp}
C {lab_pin.sym} 5220 1200 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1400 0 0 {name=MT2N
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
C {lab_pin.sym} 5220 1430 0 1 {name=l80 lab=vbp}
C {lab_pin.sym} 5220 1400 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1600 0 0 {name=MT2P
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
C {lab_pin.sym} 5220 1570 0 1 {name=l82 lab=vbp}
C {lab_pin.sym} 5220 1600 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1000 0 0 {name=MT3N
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
C {lab_pin.sym} 5740 1030 0 1 {name=l84 lab=vbm}
C {lab_pin.sym} 5740 1000 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5720 1200 0 0 {name=MT3P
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
C {lab_pin.sym} 5740 1170 0 1 {name=l86 lab=vbm}
C {lab_pin.sym} 5740 1200 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1400 0 0 {name=MT4N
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
C {lab_pin.sym} 5740 1430 0 1 {name=l88 lab=vbm}
C {lab_pin.sym} 5740 1400 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5720 1600 0 0 {name=MT4P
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
C {lab_pin.sym} 5740 1570 0 1 {name=l90 lab=vbm}
C {lab_pin.sym} 5740 1600 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1800 0 0 {name=MOP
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
C {lab_pin.sym} 5220 1770 0 1 {name=l92 lab=vbp}
C {lab_pin.sym} 5220 1830 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 5220 1800 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5720 1800 0 0 {name=MOM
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
C {lab_pin.sym} 5740 1770 0 1 {name=l95 lab=vbm}
C {lab_pin.sym} 5740 1830 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 5740 1800 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 0 0 0 {name=MPA
W=960
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {low-Vt: ra stays 0.3 V above the replica cascode's knee at 1.7 V} 6285 -12 0 0 0.15 0.15 {}
C {lab_pin.sym} 6220 0 0 0 {name=l98 lab=ra}
C {lab_pin.sym} 6260 -30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 6260 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6240 200 0 0 {name=MPAC
W=1440
L=0.5
nf=144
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
C {lab_pin.sym} 6260 230 0 1 {name=l101 lab=ra}
C {lab_pin.sym} 6260 200 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6760 0 0 0 {name=MPB
W=960
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 6740 0 0 0 {name=l103 lab=rb}
C {lab_pin.sym} 6780 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 6780 0 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6760 200 0 0 {name=MPBC
W=1440
L=0.5
nf=144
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
C {lab_pin.sym} 6780 230 0 1 {name=l106 lab=rb}
C {lab_pin.sym} 6780 200 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7280 0 0 0 {name=MP1
W=960
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {960/1: 1 mA at 0.2 V overdrive, sigma Vt under 1 mV} 7325 -12 0 0 0.15 0.15 {}
C {lab_pin.sym} 7260 0 0 0 {name=l108 lab=ra}
C {lab_pin.sym} 7300 -30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 7300 0 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7280 200 0 0 {name=MP1C
W=1440
L=0.5
nf=144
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
C {lab_pin.sym} 7300 200 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 0 0 0 {name=MP2
W=960
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 7780 0 0 0 {name=l112 lab=rb}
C {lab_pin.sym} 7820 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 7820 0 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 200 0 0 {name=MP2C
W=1440
L=0.5
nf=144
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
C {lab_pin.sym} 7820 200 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7280 600 0 0 {name=MN2C
W=160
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
C {lab_pin.sym} 7300 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7280 800 0 0 {name=MN2
W=100
L=1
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
T {same as MN1, exchanged with it by the chop} 7325 788 0 0 0.15 0.15 {}
C {lab_pin.sym} 7300 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 7300 800 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7800 600 0 0 {name=MN1C
W=160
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
C {lab_pin.sym} 7820 600 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7800 800 0 0 {name=MN1
W=100
L=1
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
T {100/1: carries the smaller replica current} 7845 788 0 0 0.15 0.15 {}
C {lab_pin.sym} 7820 830 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 7820 800 0 1 {name=l121 lab=vss}
T {low-Vt pfet alone: an nfet is half off at the pin level} 8365 188 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8320 200 0 0 {name=MSXRP
W=160
L=0.35
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 8340 170 0 1 {name=l124 lab=rext}
C {lab_pin.sym} 8340 200 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8840 600 0 0 {name=MSYGN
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
C {lab_pin.sym} 8860 600 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8840 800 0 0 {name=MSYGP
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
C {lab_pin.sym} 8860 800 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8840 200 0 0 {name=MSYRP
W=160
L=0.35
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 8860 170 0 1 {name=l130 lab=rext}
C {lab_pin.sym} 8860 200 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8320 600 0 0 {name=MSXGN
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
T {gate current only} 8365 588 0 0 0.15 0.15 {}
C {lab_pin.sym} 8340 600 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8320 800 0 0 {name=MSXGP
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
C {lab_pin.sym} 8340 800 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4680 1000 0 0 {name=MPX
W=2.2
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
T {2.2/1: low cascode bias} 4725 988 0 0 0.15 0.15 {}
C {lab_pin.sym} 4700 970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 4700 1000 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1400 0 0 {name=MNX
W=0.42
L=1.5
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
T {0.42/1.5: cascode bias of MN1C and MN2C} 4205 1388 0 0 0.15 0.15 {}
C {lab_pin.sym} 4180 1430 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 4180 1400 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4680 800 0 0 {name=MPXOFF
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4660 800 0 0 {name=l138 lab=cal_en}
C {lab_pin.sym} 4700 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 4700 800 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 1600 0 0 {name=MNXOFF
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
C {lab_pin.sym} 4180 1630 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 4180 1600 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7800 1000 0 0 {name=MNGOFF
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
C {lab_pin.sym} 7820 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 7820 1000 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 4752 -240 0 1 {name=l146 lab=cascode_low}
C {lab_pin.sym} 4220 -180 0 1 {name=l147 lab=mirror_gate}
C {lab_pin.sym} 580 -120 0 1 {name=l148 lab=chopb}
C {lab_pin.sym} 6220 200 0 0 {name=l149 lab=cascode_a}
C {lab_pin.sym} 7260 200 0 0 {name=l150 lab=cascode_a}
C {lab_pin.sym} 6740 200 0 0 {name=l151 lab=cascode_b}
C {lab_pin.sym} 7780 200 0 0 {name=l152 lab=cascode_b}
C {sky130_fd_pr/pfet_01v8.sym} 9600 1000 0 0 {name=MPXH
W=4.1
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
C {lab_pin.sym} 9620 970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 9620 1000 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 9620 1030 0 1 {name=l155 lab=cascode_high}
C {lab_pin.sym} 9580 1000 0 0 {name=l156 lab=cascode_high}
T {4.1/1: high cascode bias, above the low one} 9645 988 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 800 0 0 {name=MPXHOFF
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9620 770 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 9620 800 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 9620 830 0 1 {name=l159 lab=cascode_high}
C {lab_pin.sym} 9580 800 0 0 {name=l160 lab=cal_en}
C {sky130_fd_pr/nfet_01v8.sym} 9600 1400 0 0 {name=MNXBH
W=4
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
C {lab_pin.sym} 9620 1370 0 1 {name=l161 lab=cascode_high}
C {lab_pin.sym} 9620 1400 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 9620 1430 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 9580 1400 0 0 {name=l164 lab=mirror_gate}
C {sky130_fd_pr/nfet_01v8.sym} 10120 1000 0 0 {name=MSAL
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
C {lab_pin.sym} 10140 970 0 1 {name=l165 lab=cascode_a}
C {lab_pin.sym} 10140 1000 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 10140 1030 0 1 {name=l167 lab=cascode_low}
C {lab_pin.sym} 10100 1000 0 0 {name=l168 lab=chopb}
C {sky130_fd_pr/nfet_01v8.sym} 10120 1200 0 0 {name=MSBH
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
C {lab_pin.sym} 10140 1170 0 1 {name=l169 lab=cascode_b}
C {lab_pin.sym} 10140 1200 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 10140 1230 0 1 {name=l171 lab=cascode_high}
C {lab_pin.sym} 10100 1200 0 0 {name=l172 lab=chopb}
C {sky130_fd_pr/nfet_01v8.sym} 10120 1400 0 0 {name=MSAH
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
C {lab_pin.sym} 10140 1370 0 1 {name=l173 lab=cascode_a}
C {lab_pin.sym} 10140 1400 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 10140 1430 0 1 {name=l175 lab=cascode_high}
C {lab_pin.sym} 10100 1400 0 0 {name=l176 lab=chop}
C {sky130_fd_pr/nfet_01v8.sym} 10120 1600 0 0 {name=MSBL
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
C {lab_pin.sym} 10140 1570 0 1 {name=l177 lab=cascode_b}
C {lab_pin.sym} 10140 1600 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 10140 1630 0 1 {name=l179 lab=cascode_low}
C {lab_pin.sym} 10100 1600 0 0 {name=l180 lab=chop}
T {CASCODE BIASES} 9600 640 0 0 0.4 0.4 {}
T {The side that carries the larger replica current takes the lower bias, so the chop swaps them.} 9600 670 0 0 0.2 0.2 {}
N 20 30 72 30 {lab=enb}
N 20 170 72 170 {lab=enb}
N 500 0 72 0 {lab=enb}
N 500 400 72 400 {lab=enb}
N 72 -132 72 0 {lab=enb}
N 72 0 72 30 {lab=enb}
N 72 30 72 170 {lab=enb}
N 72 170 72 400 {lab=enb}
N 1020 0 592 0 {lab=enb}
N 1020 400 592 400 {lab=enb}
N 592 -132 592 0 {lab=enb}
N 592 0 592 400 {lab=enb}
N 2060 1600 1620 1600 {lab=enb}
N 1620 -132 1620 1600 {lab=enb}
N 4140 1600 3700 1600 {lab=enb}
N 3700 -132 3700 1600 {lab=enb}
N 5180 1800 4740 1800 {lab=enb}
N 4740 -132 4740 1800 {lab=enb}
N 5700 1800 5260 1800 {lab=enb}
N 5260 -132 5260 1800 {lab=enb}
N 7780 1000 7364 1000 {lab=enb}
N 7364 -132 7364 1000 {lab=enb}
N 72 -132 592 -132 {lab=enb}
N 592 -132 1620 -132 {lab=enb}
N 1620 -132 3700 -132 {lab=enb}
N 3700 -132 4740 -132 {lab=enb}
N 4740 -132 5260 -132 {lab=enb}
N 5260 -132 7364 -132 {lab=enb}
N 20 630 60 630 {lab=chopb}
N 20 770 60 770 {lab=chopb}
N 60 -120 60 630 {lab=chopb}
N 60 630 60 770 {lab=chopb}
N 1020 200 580 200 {lab=chopb}
N 1020 600 580 600 {lab=chopb}
N 580 -120 580 200 {lab=chopb}
N 580 200 580 600 {lab=chopb}
N 60 -120 580 -120 {lab=chopb}
N 540 30 604 30 {lab=m1}
N 540 170 604 170 {lab=m1}
N 604 30 604 170 {lab=m1}
N 540 230 616 230 {lab=s}
N 540 370 616 370 {lab=s}
N 540 570 616 570 {lab=s}
N 616 -252 616 230 {lab=s}
N 616 230 616 370 {lab=s}
N 616 370 616 570 {lab=s}
N 1540 0 1112 0 {lab=s}
N 1540 200 1112 200 {lab=s}
N 1112 -252 1112 0 {lab=s}
N 1112 0 1112 200 {lab=s}
N 5180 1000 4764 1000 {lab=s}
N 4764 -252 4764 1000 {lab=s}
N 5700 1000 5296 1000 {lab=s}
N 5296 -252 5296 1000 {lab=s}
N 8820 600 8404 600 {lab=s}
N 8404 -252 8404 600 {lab=s}
N 616 -252 1112 -252 {lab=s}
N 1112 -252 4764 -252 {lab=s}
N 4764 -252 5296 -252 {lab=s}
N 5296 -252 7908 -252 {lab=s}
N 7908 -252 8404 -252 {lab=s}
N 1060 30 1100 30 {lab=m2}
N 1060 170 1100 170 {lab=m2}
N 1100 30 1100 170 {lab=m2}
N 1060 230 1124 230 {lab=x}
N 1060 370 1124 370 {lab=x}
N 1060 570 1124 570 {lab=x}
N 1540 600 1124 600 {lab=x}
N 1540 800 1124 800 {lab=x}
N 1124 -276 1124 230 {lab=x}
N 1124 230 1124 370 {lab=x}
N 1124 370 1124 570 {lab=x}
N 1124 570 1124 600 {lab=x}
N 1124 600 1124 800 {lab=x}
N 5180 1400 4788 1400 {lab=x}
N 4788 -276 4788 1400 {lab=x}
N 5700 1400 5320 1400 {lab=x}
N 5320 -276 5320 1400 {lab=x}
N 8300 600 7932 600 {lab=x}
N 7932 -276 7932 600 {lab=x}
N 1124 -276 4788 -276 {lab=x}
N 4788 -276 5320 -276 {lab=x}
N 5320 -276 7932 -276 {lab=x}
N 1580 30 1644 30 {lab=sb}
N 1580 170 1644 170 {lab=sb}
N 1644 -264 1644 30 {lab=sb}
N 1644 30 1644 170 {lab=sb}
N 5180 1200 4776 1200 {lab=sb}
N 4776 -264 4776 1200 {lab=sb}
N 5700 1200 5308 1200 {lab=sb}
N 5308 -264 5308 1200 {lab=sb}
N 8300 200 7920 200 {lab=sb}
N 7920 -264 7920 200 {lab=sb}
N 8820 800 8416 800 {lab=sb}
N 8416 -264 8416 800 {lab=sb}
N 1644 -264 4776 -264 {lab=sb}
N 4776 -264 5308 -264 {lab=sb}
N 5308 -264 7920 -264 {lab=sb}
N 7920 -264 8416 -264 {lab=sb}
N 1580 630 1656 630 {lab=xb}
N 1580 770 1656 770 {lab=xb}
N 1656 -288 1656 630 {lab=xb}
N 1656 630 1656 770 {lab=xb}
N 5180 1600 4800 1600 {lab=xb}
N 4800 -288 4800 1600 {lab=xb}
N 5700 1600 5332 1600 {lab=xb}
N 5332 -288 5332 1600 {lab=xb}
N 8300 800 7944 800 {lab=xb}
N 7944 -288 7944 800 {lab=xb}
N 8820 200 8440 200 {lab=xb}
N 8440 -288 8440 200 {lab=xb}
N 1656 -288 4800 -288 {lab=xb}
N 4800 -288 5332 -288 {lab=xb}
N 5332 -288 7944 -288 {lab=xb}
N 7944 -288 8440 -288 {lab=xb}
N 2060 1400 1632 1400 {lab=ns}
N 1632 -180 1632 1400 {lab=ns}
N 2100 1230 2140 1230 {lab=ns}
N 2100 1370 2140 1370 {lab=ns}
N 2100 1570 2140 1570 {lab=ns}
N 2580 1400 2140 1400 {lab=ns}
N 2140 -180 2140 1230 {lab=ns}
N 2140 1230 2140 1370 {lab=ns}
N 2140 1370 2140 1400 {lab=ns}
N 2140 1400 2140 1570 {lab=ns}
N 3100 1600 2660 1600 {lab=ns}
N 2660 -180 2660 1600 {lab=ns}
N 4660 1400 4220 1400 {lab=ns}
N 4220 -180 4220 1400 {lab=ns}
N 1632 -180 2140 -180 {lab=ns}
N 2140 -180 2660 -180 {lab=ns}
N 2660 -180 4220 -180 {lab=ns}
N 3140 1570 3192 1570 {lab=lo}
N 3120 1370 3192 1370 {lab=lo}
N 3192 -156 3192 1370 {lab=lo}
N 3192 1370 3192 1570 {lab=lo}
N 5220 1370 5284 1370 {lab=lo}
N 5220 1630 5284 1630 {lab=lo}
N 5284 -156 5284 1370 {lab=lo}
N 5284 1370 5284 1630 {lab=lo}
N 5740 970 5792 970 {lab=lo}
N 5740 1230 5792 1230 {lab=lo}
N 5792 -156 5792 970 {lab=lo}
N 5792 970 5792 1230 {lab=lo}
N 3192 -156 5284 -156 {lab=lo}
N 5284 -156 5792 -156 {lab=lo}
N 2580 1000 2152 1000 {lab=pd}
N 2152 -228 2152 1000 {lab=pd}
N 2620 1370 2672 1370 {lab=pd}
N 2620 1030 2672 1030 {lab=pd}
N 2620 830 2672 830 {lab=pd}
N 3100 1000 2672 1000 {lab=pd}
N 2672 -228 2672 830 {lab=pd}
N 2672 830 2672 1000 {lab=pd}
N 2672 1000 2672 1030 {lab=pd}
N 2672 1030 2672 1370 {lab=pd}
N 3620 1000 3204 1000 {lab=pd}
N 3204 -228 3204 1000 {lab=pd}
N 4140 1000 3724 1000 {lab=pd}
N 3724 -228 3724 1000 {lab=pd}
N 2152 -228 2672 -228 {lab=pd}
N 2672 -228 3204 -228 {lab=pd}
N 3204 -228 3724 -228 {lab=pd}
N 4660 1000 4244 1000 {lab=px}
N 4244 -240 4244 1000 {lab=px}
N 4700 1370 4752 1370 {lab=px}
N 4700 1030 4752 1030 {lab=px}
N 4700 830 4752 830 {lab=px}
N 4752 -240 4752 830 {lab=px}
N 4752 830 4752 1030 {lab=px}
N 4752 1030 4752 1370 {lab=px}
N 4244 -240 4752 -240 {lab=px}
N 3140 1030 3180 1030 {lab=hi}
N 3120 1230 3180 1230 {lab=hi}
N 3180 -144 3180 1030 {lab=hi}
N 3180 1030 3180 1230 {lab=hi}
N 5220 970 5272 970 {lab=hi}
N 5220 1230 5272 1230 {lab=hi}
N 5272 -144 5272 970 {lab=hi}
N 5272 970 5272 1230 {lab=hi}
N 5740 1370 5780 1370 {lab=hi}
N 5740 1630 5780 1630 {lab=hi}
N 5780 -144 5780 1370 {lab=hi}
N 5780 1370 5780 1630 {lab=hi}
N 3180 -144 5272 -144 {lab=hi}
N 5272 -144 5780 -144 {lab=hi}
N 4140 1400 3712 1400 {lab=nx}
N 3712 -192 3712 1400 {lab=nx}
N 4180 1030 4232 1030 {lab=nx}
N 4180 1370 4232 1370 {lab=nx}
N 4180 1570 4232 1570 {lab=nx}
N 4232 -192 4232 1030 {lab=nx}
N 4232 1030 4232 1370 {lab=nx}
N 4232 1370 4232 1570 {lab=nx}
N 7260 600 6844 600 {lab=nx}
N 6844 -192 6844 600 {lab=nx}
N 7780 600 7388 600 {lab=nx}
N 7388 -192 7388 600 {lab=nx}
N 3712 -192 4232 -192 {lab=nx}
N 4232 -192 6844 -192 {lab=nx}
N 6844 -192 7388 -192 {lab=nx}
N 3640 1170 3736 1170 {lab=rv1}
N 3640 1430 3736 1430 {lab=rv1}
N 3736 1170 3736 1430 {lab=rv1}
N 3640 1370 3748 1370 {lab=rv2}
N 3640 2030 3748 2030 {lab=rv2}
N 3748 1370 3748 2030 {lab=rv2}
N 3640 1970 3760 1970 {lab=rv3}
N 3640 2230 3760 2230 {lab=rv3}
N 3760 1970 3760 2230 {lab=rv3}
N 3640 2170 3772 2170 {lab=rv4}
N 3640 2430 3772 2430 {lab=rv4}
N 3772 2170 3772 2430 {lab=rv4}
N 3640 2370 3784 2370 {lab=rv5}
N 3640 2630 3784 2630 {lab=rv5}
N 3784 2370 3784 2630 {lab=rv5}
N 6260 30 6300 30 {lab=ca}
N 6260 170 6300 170 {lab=ca}
N 6300 30 6300 170 {lab=ca}
N 6780 30 6820 30 {lab=cb}
N 6780 170 6820 170 {lab=cb}
N 6820 30 6820 170 {lab=cb}
N 7300 30 7340 30 {lab=c1}
N 7300 170 7340 170 {lab=c1}
N 7340 30 7340 170 {lab=c1}
N 7300 230 7400 230 {lab=ox}
N 7300 570 7400 570 {lab=ox}
N 7400 -204 7400 230 {lab=ox}
N 7400 230 7400 570 {lab=ox}
N 8340 230 8392 230 {lab=ox}
N 8340 570 8392 570 {lab=ox}
N 8340 830 8392 830 {lab=ox}
N 8392 -204 8392 -30 {lab=ox}
N 8392 -30 8392 230 {lab=ox}
N 8392 230 8392 570 {lab=ox}
N 8392 570 8392 830 {lab=ox}
N 7400 -204 8392 -204 {lab=ox}
N 7820 30 7860 30 {lab=c2}
N 7820 170 7860 170 {lab=c2}
N 7860 30 7860 170 {lab=c2}
N 7820 230 7896 230 {lab=oy}
N 7820 570 7896 570 {lab=oy}
N 7896 -216 7896 230 {lab=oy}
N 7896 230 7896 570 {lab=oy}
N 8860 570 8912 570 {lab=oy}
N 8860 830 8912 830 {lab=oy}
N 8860 230 8912 230 {lab=oy}
N 8912 -216 8912 -30 {lab=oy}
N 8912 -30 8912 230 {lab=oy}
N 8912 230 8912 570 {lab=oy}
N 8912 570 8912 830 {lab=oy}
N 7896 -216 8912 -216 {lab=oy}
N 7300 630 7352 630 {lab=d2}
N 7300 770 7352 770 {lab=d2}
N 7352 630 7352 770 {lab=d2}
N 7260 800 6832 800 {lab=ng}
N 6832 -168 6832 800 {lab=ng}
N 7780 800 7376 800 {lab=ng}
N 7376 -168 7376 800 {lab=ng}
N 7820 970 7884 970 {lab=ng}
N 7884 -168 7884 970 {lab=ng}
N 8340 630 8380 630 {lab=ng}
N 8340 770 8380 770 {lab=ng}
N 8380 -168 8380 630 {lab=ng}
N 8380 630 8380 770 {lab=ng}
N 8860 630 8900 630 {lab=ng}
N 8860 770 8900 770 {lab=ng}
N 8900 -168 8900 630 {lab=ng}
N 8900 630 8900 770 {lab=ng}
N 6832 -168 7376 -168 {lab=ng}
N 7376 -168 7884 -168 {lab=ng}
N 7884 -168 8380 -168 {lab=ng}
N 8380 -168 8900 -168 {lab=ng}
N 7820 630 7872 630 {lab=d1}
N 7820 770 7872 770 {lab=d1}
N 7872 630 7872 770 {lab=d1}
T {ENABLE AND CHOP DECODE} 0 -260 0 0 0.4 0.4 {}
T {REFERENCE CURRENT AND STRINGS} 2080 640 0 0 0.4 0.4 {}
T {REPLICA GATES} 5200 640 0 0 0.4 0.4 {}
T {REPLICA LOADS, CROSSED OUTPUTS AND CHOP} 6240 -260 0 0 0.4 0.4 {}
T {Node X joins MP1C and MN2C, node Y joins MP2C and MN1C. With chop low X drives rext and Y is the nfet diode,} 6240 -230 0 0 0.2 0.2 {}
T {with chop high the two exchange, while the replica gates swap so that the larger current always reaches rext.} 6240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 2900 0 0 {name=MNXV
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
C {lab_pin.sym} 9020 2870 0 1 {name=l_MNXV_d lab=cascode_low}
C {lab_pin.sym} 8980 2900 0 0 {name=l_MNXV_g lab=vb}
C {lab_pin.sym} 9020 2930 0 1 {name=l_MNXV_s lab=xb_src}
C {lab_pin.sym} 9020 2900 0 1 {name=l_MNXV_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9300 2900 0 0 {name=MNXVH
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
C {lab_pin.sym} 9320 2870 0 1 {name=l_MNXVH_d lab=cascode_high}
C {lab_pin.sym} 9280 2900 0 0 {name=l_MNXVH_g lab=vb}
C {lab_pin.sym} 9320 2930 0 1 {name=l_MNXVH_s lab=xb_src}
C {lab_pin.sym} 9320 2900 0 1 {name=l_MNXVH_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9600 3100 0 0 {name=MNXS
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
C {lab_pin.sym} 9620 3070 0 1 {name=l_MNXS_d lab=xb_src}
C {lab_pin.sym} 9580 3100 0 0 {name=l_MNXS_g lab=cal_en}
C {lab_pin.sym} 9620 3130 0 1 {name=l_MNXS_s lab=vss}
C {lab_pin.sym} 9620 3100 0 1 {name=l_MNXS_b lab=vss}
T {MNXV and MNXVH add a copy of the replica's bias from vb to MNXB and MNXBH, so the cascode biases} 8900 3180 0 0 0.2 0.2 {}
T {follow the calibrated current in part; MNXS turns them off with cal_en} 8900 3200 0 0 0.2 0.2 {}
