v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vb}
C {opin.sym} -400 -870 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -840 0 0 {name=p3 lab=vbm}
C {iopin.sym} -400 -810 0 0 {name=p4 lab=ra}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=rb}
C {opin.sym} -400 -750 0 0 {name=p6 lab=rext}
C {opin.sym} -400 -720 0 0 {name=p7 lab=vref}
C {ipin.sym} -400 -690 0 0 {name=p8 lab=isense}
C {ipin.sym} -400 -660 0 0 {name=p9 lab=chop}
C {ipin.sym} -400 -630 0 0 {name=p10 lab=cal_en}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p12 lab=vss}
T {ENABLE AND CHOP DECODE} 0 -1000 0 0 0.4 0.4 {}
T {s selects the straight routing, x the exchanged one, and both are low while cal_en is low} 0 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MI1P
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
C {lab_pin.sym} -20 -850 0 0 {name=l1 lab=cal_en}
C {lab_pin.sym} 20 -880 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -820 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -850 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MI1N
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
C {lab_pin.sym} -20 -700 0 0 {name=l5 lab=cal_en}
C {lab_pin.sym} 20 -730 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -850 0 0 {name=MI2P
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
C {lab_pin.sym} 230 -850 0 0 {name=l9 lab=chop}
C {lab_pin.sym} 270 -880 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 270 -820 0 1 {name=l11 lab=chopb}
C {lab_pin.sym} 270 -850 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -700 0 0 {name=MI2N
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
C {lab_pin.sym} 230 -700 0 0 {name=l13 lab=chop}
C {lab_pin.sym} 270 -730 0 1 {name=l14 lab=chopb}
C {lab_pin.sym} 270 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -700 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -850 0 0 {name=MO1PA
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
C {lab_pin.sym} 480 -850 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 520 -880 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -820 0 1 {name=l19 lab=m1}
C {lab_pin.sym} 520 -850 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -730 0 0 {name=MO1PB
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
C {lab_pin.sym} 480 -730 0 0 {name=l21 lab=chop}
C {lab_pin.sym} 520 -760 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 520 -700 0 1 {name=l23 lab=s}
C {lab_pin.sym} 520 -730 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -580 0 0 {name=MO1NA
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
C {lab_pin.sym} 480 -580 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 520 -610 0 1 {name=l26 lab=s}
C {lab_pin.sym} 520 -550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 -580 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -580 0 0 {name=MO1NB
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
C {lab_pin.sym} 680 -580 0 0 {name=l29 lab=chop}
C {lab_pin.sym} 720 -610 0 1 {name=l30 lab=s}
C {lab_pin.sym} 720 -550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -580 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -850 0 0 {name=MO2PA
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
C {lab_pin.sym} 880 -850 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 920 -880 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 -820 0 1 {name=l35 lab=m2}
C {lab_pin.sym} 920 -850 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -730 0 0 {name=MO2PB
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
C {lab_pin.sym} 880 -730 0 0 {name=l37 lab=chopb}
C {lab_pin.sym} 920 -760 0 1 {name=l38 lab=m2}
C {lab_pin.sym} 920 -700 0 1 {name=l39 lab=x}
C {lab_pin.sym} 920 -730 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -580 0 0 {name=MO2NA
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
C {lab_pin.sym} 880 -580 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 920 -610 0 1 {name=l42 lab=x}
C {lab_pin.sym} 920 -550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -580 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 0 {name=MO2NB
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
C {lab_pin.sym} 1080 -580 0 0 {name=l45 lab=chopb}
C {lab_pin.sym} 1120 -610 0 1 {name=l46 lab=x}
C {lab_pin.sym} 1120 -550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -580 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -850 0 0 {name=MI3P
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
C {lab_pin.sym} 1280 -850 0 0 {name=l49 lab=s}
C {lab_pin.sym} 1320 -880 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1320 -820 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 1320 -850 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=MI3N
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
C {lab_pin.sym} 1280 -700 0 0 {name=l53 lab=s}
C {lab_pin.sym} 1320 -730 0 1 {name=l54 lab=sb}
C {lab_pin.sym} 1320 -670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -850 0 0 {name=MI4P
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
C {lab_pin.sym} 1530 -850 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1570 -880 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1570 -820 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 1570 -850 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -700 0 0 {name=MI4N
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
C {lab_pin.sym} 1530 -700 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1570 -730 0 1 {name=l62 lab=xb}
C {lab_pin.sym} 1570 -670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1570 -700 0 1 {name=l64 lab=vss}
T {REFERENCE CURRENT} 2000 -1000 0 0 0.4 0.4 {}
T {isense (12.5 uA) is copied 1:1 into the string sink, the string source} 2000 -970 0 0 0.2 0.2 {}
T {and both cascode bias diodes, and 5:1 into the vref leg. MEN opens the input while idle.} 2000 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -850 0 0 {name=MEN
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
C {lab_pin.sym} 1980 -850 0 0 {name=l65 lab=cal_en}
C {lab_pin.sym} 2020 -880 0 1 {name=l66 lab=isense}
C {lab_pin.sym} 2020 -820 0 1 {name=l67 lab=ns}
C {lab_pin.sym} 2020 -850 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -650 0 0 {name=MN0
W=4
L=1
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
C {lab_pin.sym} 1980 -650 0 0 {name=l69 lab=ns}
C {lab_pin.sym} 2020 -680 0 1 {name=l70 lab=ns}
C {lab_pin.sym} 2020 -620 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 -650 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -650 0 0 {name=MNOFF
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
C {lab_pin.sym} 2230 -650 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 2270 -680 0 1 {name=l74 lab=ns}
C {lab_pin.sym} 2270 -620 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2270 -650 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -650 0 0 {name=MNK
W=4
L=1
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
C {lab_pin.sym} 2480 -650 0 0 {name=l77 lab=ns}
C {lab_pin.sym} 2520 -680 0 1 {name=l78 lab=lo}
C {lab_pin.sym} 2520 -620 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2520 -650 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -650 0 0 {name=MNP
W=4
L=1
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
C {lab_pin.sym} 2730 -650 0 0 {name=l81 lab=ns}
C {lab_pin.sym} 2770 -680 0 1 {name=l82 lab=pd}
C {lab_pin.sym} 2770 -620 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2770 -650 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -650 0 0 {name=MNXB
W=4
L=1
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
C {lab_pin.sym} 2980 -650 0 0 {name=l85 lab=ns}
C {lab_pin.sym} 3020 -680 0 1 {name=l86 lab=px}
C {lab_pin.sym} 3020 -620 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3020 -650 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -850 0 0 {name=MPD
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
C {lab_pin.sym} 2730 -850 0 0 {name=l89 lab=pd}
C {lab_pin.sym} 2770 -880 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2770 -820 0 1 {name=l91 lab=pd}
C {lab_pin.sym} 2770 -850 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -850 0 0 {name=MPOFF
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
C {lab_pin.sym} 2980 -850 0 0 {name=l93 lab=cal_en}
C {lab_pin.sym} 3020 -880 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3020 -820 0 1 {name=l95 lab=pd}
C {lab_pin.sym} 3020 -850 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -850 0 0 {name=MPT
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
C {lab_pin.sym} 3230 -850 0 0 {name=l97 lab=pd}
C {lab_pin.sym} 3270 -880 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3270 -820 0 1 {name=l99 lab=hi}
C {lab_pin.sym} 3270 -850 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -850 0 0 {name=MPR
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
C {lab_pin.sym} 3480 -850 0 0 {name=l101 lab=pd}
C {lab_pin.sym} 3520 -880 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 3520 -820 0 1 {name=l103 lab=vref}
C {lab_pin.sym} 3520 -850 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -850 0 0 {name=MNXP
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
C {lab_pin.sym} 3730 -850 0 0 {name=l105 lab=pd}
C {lab_pin.sym} 3770 -880 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3770 -820 0 1 {name=l107 lab=nx}
C {lab_pin.sym} 3770 -850 0 1 {name=l108 lab=vdd}
T {SENSE STRING} 0 -350 0 0 0.4 0.4 {}
T {dV = 12.5 uA x one unit, about 29 mV. Each half is two units in parallel.} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RH1
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l109 lab=hi}
C {lab_pin.sym} 0 -170 0 1 {name=l110 lab=vb}
C {lab_pin.sym} -20 -200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -200 0 0 {name=RH2
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 -230 0 1 {name=l112 lab=hi}
C {lab_pin.sym} 150 -170 0 1 {name=l113 lab=vb}
C {lab_pin.sym} 130 -200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=RL1
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -80 0 1 {name=l115 lab=vb}
C {lab_pin.sym} 0 -20 0 1 {name=l116 lab=lo}
C {lab_pin.sym} -20 -50 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -50 0 0 {name=RL2
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 -80 0 1 {name=l118 lab=vb}
C {lab_pin.sym} 150 -20 0 1 {name=l119 lab=lo}
C {lab_pin.sym} 130 -50 0 0 {name=l120 lab=vss}
T {VREF LEG} 500 -350 0 0 0.4 0.4 {}
T {Six series units at five times the current, so vref = 30 dV. The low source resistance} 500 -320 0 0 0.2 0.2 {}
T {(14k) and CREF let vref recover from each strobe's kick within 0.1 us, as rext does.} 500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=RV0
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -230 0 1 {name=l121 lab=vref}
C {lab_pin.sym} 500 -170 0 1 {name=l122 lab=rv1}
C {lab_pin.sym} 480 -200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=RV1
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -230 0 1 {name=l124 lab=rv1}
C {lab_pin.sym} 620 -170 0 1 {name=l125 lab=rv2}
C {lab_pin.sym} 600 -200 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -200 0 0 {name=RV2
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -230 0 1 {name=l127 lab=rv2}
C {lab_pin.sym} 740 -170 0 1 {name=l128 lab=rv3}
C {lab_pin.sym} 720 -200 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -200 0 0 {name=RV3
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 860 -230 0 1 {name=l130 lab=rv3}
C {lab_pin.sym} 860 -170 0 1 {name=l131 lab=rv4}
C {lab_pin.sym} 840 -200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -200 0 0 {name=RV4
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 -230 0 1 {name=l133 lab=rv4}
C {lab_pin.sym} 980 -170 0 1 {name=l134 lab=rv5}
C {lab_pin.sym} 960 -200 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RV5
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l136 lab=rv5}
C {lab_pin.sym} 1100 -170 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1080 -200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -150 0 0 {name=CREF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -180 0 1 {name=l208 lab=vref}
C {lab_pin.sym} 2400 -120 0 1 {name=l209 lab=vss}
T {GATE STEERING} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT1N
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
C {lab_pin.sym} -20 300 0 0 {name=l210 lab=s}
C {lab_pin.sym} 20 270 0 1 {name=l211 lab=hi}
C {lab_pin.sym} 20 330 0 1 {name=l212 lab=vbp}
C {lab_pin.sym} 20 300 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MT1P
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
C {lab_pin.sym} 180 300 0 0 {name=l214 lab=sb}
C {lab_pin.sym} 220 270 0 1 {name=l215 lab=vbp}
C {lab_pin.sym} 220 330 0 1 {name=l216 lab=hi}
C {lab_pin.sym} 220 300 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MT2N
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
C {lab_pin.sym} 430 300 0 0 {name=l218 lab=x}
C {lab_pin.sym} 470 270 0 1 {name=l219 lab=lo}
C {lab_pin.sym} 470 330 0 1 {name=l220 lab=vbp}
C {lab_pin.sym} 470 300 0 1 {name=l221 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=MT2P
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
C {lab_pin.sym} 630 300 0 0 {name=l222 lab=xb}
C {lab_pin.sym} 670 270 0 1 {name=l223 lab=vbp}
C {lab_pin.sym} 670 330 0 1 {name=l224 lab=lo}
C {lab_pin.sym} 670 300 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MT3N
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
C {lab_pin.sym} 880 300 0 0 {name=l226 lab=s}
C {lab_pin.sym} 920 270 0 1 {name=l227 lab=lo}
C {lab_pin.sym} 920 330 0 1 {name=l228 lab=vbm}
C {lab_pin.sym} 920 300 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MT3P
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
C {lab_pin.sym} 1080 300 0 0 {name=l230 lab=sb}
C {lab_pin.sym} 1120 270 0 1 {name=l231 lab=vbm}
C {lab_pin.sym} 1120 330 0 1 {name=l232 lab=lo}
C {lab_pin.sym} 1120 300 0 1 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MT4N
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
C {lab_pin.sym} 1330 300 0 0 {name=l234 lab=x}
C {lab_pin.sym} 1370 270 0 1 {name=l235 lab=hi}
C {lab_pin.sym} 1370 330 0 1 {name=l236 lab=vbm}
C {lab_pin.sym} 1370 300 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 300 0 0 {name=MT4P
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
C {lab_pin.sym} 1530 300 0 0 {name=l238 lab=xb}
C {lab_pin.sym} 1570 270 0 1 {name=l239 lab=vbm}
C {lab_pin.sym} 1570 330 0 1 {name=l240 lab=hi}
C {lab_pin.sym} 1570 300 0 1 {name=l241 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MOP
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
C {lab_pin.sym} 1780 300 0 0 {name=l242 lab=enb}
C {lab_pin.sym} 1820 270 0 1 {name=l243 lab=vbp}
C {lab_pin.sym} 1820 330 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 300 0 0 {name=MOM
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
C {lab_pin.sym} 2030 300 0 0 {name=l246 lab=enb}
C {lab_pin.sym} 2070 270 0 1 {name=l247 lab=vbm}
C {lab_pin.sym} 2070 330 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2070 300 0 1 {name=l249 lab=vss}
T {replica gates to vss while idle} 1800 360 0 0 0.2 0.2 {}
T {DRAIN RECEIVERS} 0 500 0 0 0.4 0.4 {}
T {Wide-swing cascoded pfet diodes. ra and rb stay one Vsg below vdd, so the replica} 0 530 0 0 0.2 0.2 {}
T {keeps its headroom, and the cascodes give the rext mirrors an output resistance far} 0 550 0 0 0.2 0.2 {}
T {above R_ext. Without them the short pfets load the pin and compress the sense swing.} 0 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPA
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 700 0 0 {name=l250 lab=ra}
C {lab_pin.sym} 20 670 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l252 lab=ca}
C {lab_pin.sym} 20 700 0 1 {name=l253 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MPAC
W=480
L=0.5
nf=48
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
C {lab_pin.sym} -20 850 0 0 {name=l254 lab=px}
C {lab_pin.sym} 20 820 0 1 {name=l255 lab=ca}
C {lab_pin.sym} 20 880 0 1 {name=l256 lab=ra}
C {lab_pin.sym} 20 850 0 1 {name=l257 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPB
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 700 0 0 {name=l258 lab=rb}
C {lab_pin.sym} 320 670 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l260 lab=cb}
C {lab_pin.sym} 320 700 0 1 {name=l261 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MPBC
W=480
L=0.5
nf=48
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
C {lab_pin.sym} 280 850 0 0 {name=l262 lab=px}
C {lab_pin.sym} 320 820 0 1 {name=l263 lab=cb}
C {lab_pin.sym} 320 880 0 1 {name=l264 lab=rb}
C {lab_pin.sym} 320 850 0 1 {name=l265 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPO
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 700 0 0 {name=l266 lab=go}
C {lab_pin.sym} 620 670 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 620 730 0 1 {name=l268 lab=co}
C {lab_pin.sym} 620 700 0 1 {name=l269 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MPOC
W=480
L=0.5
nf=48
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
C {lab_pin.sym} 580 850 0 0 {name=l270 lab=px}
C {lab_pin.sym} 620 820 0 1 {name=l271 lab=co}
C {lab_pin.sym} 620 880 0 1 {name=l272 lab=rext}
C {lab_pin.sym} 620 850 0 1 {name=l273 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPS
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 700 0 0 {name=l274 lab=gs}
C {lab_pin.sym} 920 670 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l276 lab=cs}
C {lab_pin.sym} 920 700 0 1 {name=l277 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=MPSC
W=480
L=0.5
nf=48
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
C {lab_pin.sym} 880 850 0 0 {name=l278 lab=px}
C {lab_pin.sym} 920 820 0 1 {name=l279 lab=cs}
C {lab_pin.sym} 920 880 0 1 {name=l280 lab=nd}
C {lab_pin.sym} 920 850 0 1 {name=l281 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MNDC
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
C {lab_pin.sym} 880 1050 0 0 {name=l282 lab=nx}
C {lab_pin.sym} 920 1020 0 1 {name=l283 lab=nd}
C {lab_pin.sym} 920 1080 0 1 {name=l284 lab=dd}
C {lab_pin.sym} 920 1050 0 1 {name=l285 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MND
W=80
L=0.25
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
C {lab_pin.sym} 880 1200 0 0 {name=l286 lab=nd}
C {lab_pin.sym} 920 1170 0 1 {name=l287 lab=dd}
C {lab_pin.sym} 920 1230 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l289 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MNOC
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
C {lab_pin.sym} 580 1050 0 0 {name=l290 lab=nx}
C {lab_pin.sym} 620 1020 0 1 {name=l291 lab=rext}
C {lab_pin.sym} 620 1080 0 1 {name=l292 lab=do}
C {lab_pin.sym} 620 1050 0 1 {name=l293 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNO
W=80
L=0.25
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
C {lab_pin.sym} 580 1200 0 0 {name=l294 lab=nd}
C {lab_pin.sym} 620 1170 0 1 {name=l295 lab=do}
C {lab_pin.sym} 620 1230 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l297 lab=vss}
T {MPO carries the larger drain current and MNO takes back the smaller,} 1000 1180 0 0 0.2 0.2 {}
T {so only gm_r dV leaves through rext.} 1000 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPX
W=1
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
C {lab_pin.sym} 1480 700 0 0 {name=l298 lab=px}
C {lab_pin.sym} 1520 670 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1520 730 0 1 {name=l300 lab=px}
C {lab_pin.sym} 1520 700 0 1 {name=l301 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=MNX
W=0.42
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
C {lab_pin.sym} 1480 1050 0 0 {name=l302 lab=nx}
C {lab_pin.sym} 1520 1020 0 1 {name=l303 lab=nx}
C {lab_pin.sym} 1520 1080 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 1520 1050 0 1 {name=l305 lab=vss}
T {px about 0.45 V below mid-supply, MPA keeps 0.2 V} 1560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 700 0 0 {name=MPXOFF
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
C {lab_pin.sym} 1730 700 0 0 {name=l306 lab=cal_en}
C {lab_pin.sym} 1770 670 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1770 730 0 1 {name=l308 lab=px}
C {lab_pin.sym} 1770 700 0 1 {name=l309 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1050 0 0 {name=MNXOFF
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
C {lab_pin.sym} 1730 1050 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 1770 1020 0 1 {name=l311 lab=nx}
C {lab_pin.sym} 1770 1080 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 1770 1050 0 1 {name=l313 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1050 0 0 {name=MNDOFF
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
C {lab_pin.sym} 1980 1050 0 0 {name=l314 lab=enb}
C {lab_pin.sym} 2020 1020 0 1 {name=l315 lab=nd}
C {lab_pin.sym} 2020 1080 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 2020 1050 0 1 {name=l317 lab=vss}
T {CHOP ROUTING OF THE MIRROR GATES} 2300 500 0 0 0.4 0.4 {}
T {Only gates are switched, so no switch carries DC current.} 2300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MT5N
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
C {lab_pin.sym} 2280 700 0 0 {name=l318 lab=s}
C {lab_pin.sym} 2320 670 0 1 {name=l319 lab=ra}
C {lab_pin.sym} 2320 730 0 1 {name=l320 lab=go}
C {lab_pin.sym} 2320 700 0 1 {name=l321 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=MT5P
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
C {lab_pin.sym} 2480 700 0 0 {name=l322 lab=sb}
C {lab_pin.sym} 2520 670 0 1 {name=l323 lab=go}
C {lab_pin.sym} 2520 730 0 1 {name=l324 lab=ra}
C {lab_pin.sym} 2520 700 0 1 {name=l325 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 700 0 0 {name=MT6N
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
C {lab_pin.sym} 2730 700 0 0 {name=l326 lab=x}
C {lab_pin.sym} 2770 670 0 1 {name=l327 lab=rb}
C {lab_pin.sym} 2770 730 0 1 {name=l328 lab=go}
C {lab_pin.sym} 2770 700 0 1 {name=l329 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 700 0 0 {name=MT6P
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
C {lab_pin.sym} 2930 700 0 0 {name=l330 lab=xb}
C {lab_pin.sym} 2970 670 0 1 {name=l331 lab=go}
C {lab_pin.sym} 2970 730 0 1 {name=l332 lab=rb}
C {lab_pin.sym} 2970 700 0 1 {name=l333 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MT7N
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
C {lab_pin.sym} 2280 900 0 0 {name=l334 lab=s}
C {lab_pin.sym} 2320 870 0 1 {name=l335 lab=rb}
C {lab_pin.sym} 2320 930 0 1 {name=l336 lab=gs}
C {lab_pin.sym} 2320 900 0 1 {name=l337 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=MT7P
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
C {lab_pin.sym} 2480 900 0 0 {name=l338 lab=sb}
C {lab_pin.sym} 2520 870 0 1 {name=l339 lab=gs}
C {lab_pin.sym} 2520 930 0 1 {name=l340 lab=rb}
C {lab_pin.sym} 2520 900 0 1 {name=l341 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 900 0 0 {name=MT8N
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
C {lab_pin.sym} 2730 900 0 0 {name=l342 lab=x}
C {lab_pin.sym} 2770 870 0 1 {name=l343 lab=ra}
C {lab_pin.sym} 2770 930 0 1 {name=l344 lab=gs}
C {lab_pin.sym} 2770 900 0 1 {name=l345 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 900 0 0 {name=MT8P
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
C {lab_pin.sym} 2930 900 0 0 {name=l346 lab=xb}
C {lab_pin.sym} 2970 870 0 1 {name=l347 lab=gs}
C {lab_pin.sym} 2970 930 0 1 {name=l348 lab=ra}
C {lab_pin.sym} 2970 900 0 1 {name=l349 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=MGO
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
C {lab_pin.sym} 3180 700 0 0 {name=l350 lab=cal_en}
C {lab_pin.sym} 3220 670 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 3220 730 0 1 {name=l352 lab=go}
C {lab_pin.sym} 3220 700 0 1 {name=l353 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3450 700 0 0 {name=MGS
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
C {lab_pin.sym} 3430 700 0 0 {name=l354 lab=cal_en}
C {lab_pin.sym} 3470 670 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 3470 730 0 1 {name=l356 lab=gs}
C {lab_pin.sym} 3470 700 0 1 {name=l357 lab=vdd}
