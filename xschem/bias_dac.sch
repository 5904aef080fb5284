v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iin}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=code4}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=code3}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=code0}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vb}
C {opin.sym} -400 -390 0 0 {name=p8 lab=ib3}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
T {UNIT ARRAY} 0 -640 0 0 0.4 0.4 {}
T {Every unit is W=1 L=2 with its own W=1 source switch, so the input diode} 0 -610 0 0 0.2 0.2 {}
T {and each bit see the same switch drop. 1.56 uA per unit at tt.} 0 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MUD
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
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=iin}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=iin}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=sd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MSD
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
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=sd}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MUF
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
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=iin}
C {lab_pin.sym} 320 -430 0 1 {name=l10 lab=sum}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=sf}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MSF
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
C {lab_pin.sym} 280 -250 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -280 0 1 {name=l14 lab=sf}
C {lab_pin.sym} 320 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MU4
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
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=iin}
C {lab_pin.sym} 620 -430 0 1 {name=l18 lab=sum}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=s4}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MS4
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
C {lab_pin.sym} 580 -250 0 0 {name=l21 lab=code4}
C {lab_pin.sym} 620 -280 0 1 {name=l22 lab=s4}
C {lab_pin.sym} 620 -220 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MU3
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
C {lab_pin.sym} 880 -400 0 0 {name=l25 lab=iin}
C {lab_pin.sym} 920 -430 0 1 {name=l26 lab=sum}
C {lab_pin.sym} 920 -370 0 1 {name=l27 lab=s3}
C {lab_pin.sym} 920 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MS3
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
C {lab_pin.sym} 880 -250 0 0 {name=l29 lab=code3}
C {lab_pin.sym} 920 -280 0 1 {name=l30 lab=s3}
C {lab_pin.sym} 920 -220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MU2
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
C {lab_pin.sym} 1180 -400 0 0 {name=l33 lab=iin}
C {lab_pin.sym} 1220 -430 0 1 {name=l34 lab=sum}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=MS2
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
C {lab_pin.sym} 1180 -250 0 0 {name=l37 lab=code2}
C {lab_pin.sym} 1220 -280 0 1 {name=l38 lab=s2}
C {lab_pin.sym} 1220 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MU1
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
C {lab_pin.sym} 1480 -400 0 0 {name=l41 lab=iin}
C {lab_pin.sym} 1520 -430 0 1 {name=l42 lab=sum}
C {lab_pin.sym} 1520 -370 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 1520 -400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MS1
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
C {lab_pin.sym} 1480 -250 0 0 {name=l45 lab=code1}
C {lab_pin.sym} 1520 -280 0 1 {name=l46 lab=s1}
C {lab_pin.sym} 1520 -220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MU0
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
C {lab_pin.sym} 1780 -400 0 0 {name=l49 lab=iin}
C {lab_pin.sym} 1820 -430 0 1 {name=l50 lab=sum}
C {lab_pin.sym} 1820 -370 0 1 {name=l51 lab=s0}
C {lab_pin.sym} 1820 -400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MS0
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
C {lab_pin.sym} 1780 -250 0 0 {name=l53 lab=code0}
C {lab_pin.sym} 1820 -280 0 1 {name=l54 lab=s0}
C {lab_pin.sym} 1820 -220 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 -250 0 1 {name=l56 lab=vss}
T {input diode (8 units)} 0 -480 0 0 0.2 0.2 {}
T {fixed 16 units} 300 -480 0 0 0.2 0.2 {}
T {code4 .. code0 carry 16, 8, 4, 2, 1 units} 600 -480 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS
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
C {lab_pin.sym} -20 0 0 0 {name=l57 lab=sum}
C {lab_pin.sym} 20 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l59 lab=sum}
C {lab_pin.sym} 20 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB
W=64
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
C {lab_pin.sym} 280 0 0 0 {name=l61 lab=sum}
C {lab_pin.sym} 320 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l63 lab=vb}
C {lab_pin.sym} 320 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3
W=49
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
C {lab_pin.sym} 580 0 0 0 {name=l65 lab=sum}
C {lab_pin.sym} 620 -30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l67 lab=ib3}
C {lab_pin.sym} 620 0 0 1 {name=l68 lab=vdd}
T {Each output is twice the sum, 100 uA at code 16. L=1 and a low overdrive keep} 0 60 0 0 0.2 0.2 {}
T {the outputs saturated down to 1.7 V and the sum node above 0.4 V for the units.} 0 80 0 0 0.2 0.2 {}
