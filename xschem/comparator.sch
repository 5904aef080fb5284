v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=1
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=xm}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M2
W=8
L=1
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
C {lab_pin.sym} 160 0 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=xp}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M3
W=4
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
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=strobe}
C {lab_pin.sym} 380 -30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 380 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M4
W=2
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
C {lab_pin.sym} 520 0 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 560 -30 0 1 {name=l14 lab=outm}
C {lab_pin.sym} 560 30 0 1 {name=l15 lab=xm}
C {lab_pin.sym} 560 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M5
W=2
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
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=outm}
C {lab_pin.sym} 740 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 740 30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 740 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6
W=2
L=0.3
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
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 920 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=outm}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M7
W=2
L=0.3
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
C {lab_pin.sym} 1060 0 0 0 {name=l25 lab=outm}
C {lab_pin.sym} 1100 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1100 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M8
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
C {lab_pin.sym} 1240 0 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} 1280 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l31 lab=outm}
C {lab_pin.sym} 1280 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M9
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
C {lab_pin.sym} 1420 0 0 0 {name=l33 lab=strobe}
C {lab_pin.sym} 1460 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1460 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=M10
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
C {lab_pin.sym} 1600 0 0 0 {name=l37 lab=strobe}
C {lab_pin.sym} 1640 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1640 30 0 1 {name=l39 lab=xm}
C {lab_pin.sym} 1640 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11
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
C {lab_pin.sym} 1780 0 0 0 {name=l41 lab=strobe}
C {lab_pin.sym} 1820 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=vdd}
T {M1, M2: 8 x 1 um pair, 1.3 mV offset sigma.
A larger pair lowers the offset but kicks the
inputs harder through Cgs when the tail falls.} -60 60 0 0 0.25 0.25 {}
T {M3: 4 x 0.15 um tail, 1 ns decision at tt,
21 ns at ss 1.7 V -20 C with 0.6 V inputs} 300 130 0 0 0.25 0.25 {}
T {M4, M5: L = 0.5 um so the latch
mismatch stays below the pair's} 480 60 0 0 0.25 0.25 {}
T {M10, M11: xm and xp are precharged
too, so no decision carries over} 1560 130 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} -60 370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M12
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
C {lab_pin.sym} -20 480 0 0 {name=l45 lab=outm}
C {lab_pin.sym} 20 450 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l47 lab=set}
C {lab_pin.sym} 20 480 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 480 0 0 {name=M13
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
C {lab_pin.sym} 160 480 0 0 {name=l49 lab=outm}
C {lab_pin.sym} 200 450 0 1 {name=l50 lab=set}
C {lab_pin.sym} 200 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 200 480 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 480 0 0 {name=M14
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
C {lab_pin.sym} 340 480 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 380 450 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 380 510 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 380 480 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 480 0 0 {name=M15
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
C {lab_pin.sym} 520 480 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 560 450 0 1 {name=l58 lab=reset}
C {lab_pin.sym} 560 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 560 480 0 1 {name=l60 lab=vss}
T {Equal inverters isolate outm and outp from the latch.
Driven directly, the latch loaded them according to the
stored state and gave 5 mV of hysteresis.} -60 540 0 0 0.25 0.25 {}
T {SR LATCH} -60 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=M16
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
C {lab_pin.sym} -20 820 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 20 790 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l63 lab=sr_a}
C {lab_pin.sym} 20 820 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 820 0 0 {name=M17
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
C {lab_pin.sym} 160 820 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 200 790 0 1 {name=l66 lab=sr_a}
C {lab_pin.sym} 200 850 0 1 {name=l67 lab=sr_b}
C {lab_pin.sym} 200 820 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 820 0 0 {name=M18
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
C {lab_pin.sym} 340 820 0 0 {name=l69 lab=en_n}
C {lab_pin.sym} 380 790 0 1 {name=l70 lab=sr_b}
C {lab_pin.sym} 380 850 0 1 {name=l71 lab=q}
C {lab_pin.sym} 380 820 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 820 0 0 {name=M19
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
C {lab_pin.sym} 520 820 0 0 {name=l73 lab=reset}
C {lab_pin.sym} 560 790 0 1 {name=l74 lab=q}
C {lab_pin.sym} 560 850 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 560 820 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=M20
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
C {lab_pin.sym} 700 820 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 740 790 0 1 {name=l78 lab=q}
C {lab_pin.sym} 740 850 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 740 820 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=M21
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
C {lab_pin.sym} 880 820 0 0 {name=l81 lab=en_n}
C {lab_pin.sym} 920 790 0 1 {name=l82 lab=q}
C {lab_pin.sym} 920 850 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 820 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 820 0 0 {name=M22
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
C {lab_pin.sym} 1060 820 0 0 {name=l85 lab=set}
C {lab_pin.sym} 1100 790 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1100 850 0 1 {name=l87 lab=sr_c}
C {lab_pin.sym} 1100 820 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 820 0 0 {name=M23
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
C {lab_pin.sym} 1240 820 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1280 790 0 1 {name=l90 lab=sr_c}
C {lab_pin.sym} 1280 850 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1280 820 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 820 0 0 {name=M24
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
C {lab_pin.sym} 1420 820 0 0 {name=l93 lab=set}
C {lab_pin.sym} 1460 790 0 1 {name=l94 lab=qb}
C {lab_pin.sym} 1460 850 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1460 820 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 820 0 0 {name=M25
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
C {lab_pin.sym} 1600 820 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1640 790 0 1 {name=l98 lab=qb}
C {lab_pin.sym} 1640 850 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1640 820 0 1 {name=l100 lab=vss}
T {q is held low while cal_en is low} 300 880 0 0 0.25 0.25 {}
T {CLOCK GATE} -60 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M26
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
C {lab_pin.sym} -20 1160 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 20 1130 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1190 0 1 {name=l103 lab=clk_n}
C {lab_pin.sym} 20 1160 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 1160 0 0 {name=M27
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
C {lab_pin.sym} 160 1160 0 0 {name=l105 lab=cal_en}
C {lab_pin.sym} 200 1130 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 200 1190 0 1 {name=l107 lab=clk_n}
C {lab_pin.sym} 200 1160 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1160 0 0 {name=M28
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
C {lab_pin.sym} 340 1160 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 380 1130 0 1 {name=l110 lab=clk_n}
C {lab_pin.sym} 380 1190 0 1 {name=l111 lab=gate_mid}
C {lab_pin.sym} 380 1160 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1160 0 0 {name=M29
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
C {lab_pin.sym} 520 1160 0 0 {name=l113 lab=cal_en}
C {lab_pin.sym} 560 1130 0 1 {name=l114 lab=gate_mid}
C {lab_pin.sym} 560 1190 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 560 1160 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1160 0 0 {name=M30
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
C {lab_pin.sym} 700 1160 0 0 {name=l117 lab=clk_n}
C {lab_pin.sym} 740 1130 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 740 1190 0 1 {name=l119 lab=strobe}
C {lab_pin.sym} 740 1160 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1160 0 0 {name=M31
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
C {lab_pin.sym} 880 1160 0 0 {name=l121 lab=clk_n}
C {lab_pin.sym} 920 1130 0 1 {name=l122 lab=strobe}
C {lab_pin.sym} 920 1190 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 920 1160 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1160 0 0 {name=M32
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
C {lab_pin.sym} 1060 1160 0 0 {name=l125 lab=cal_en}
C {lab_pin.sym} 1100 1130 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1100 1190 0 1 {name=l127 lab=en_n}
C {lab_pin.sym} 1100 1160 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1160 0 0 {name=M33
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
C {lab_pin.sym} 1240 1160 0 0 {name=l129 lab=cal_en}
C {lab_pin.sym} 1280 1130 0 1 {name=l130 lab=en_n}
C {lab_pin.sym} 1280 1190 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1280 1160 0 1 {name=l132 lab=vss}
T {strobe = clk and cal_en, so the cell
draws no current while disabled} 660 1220 0 0 0.25 0.25 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -340 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -340 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -340 120 0 0 {name=p4 lab=cal_en}
C {opin.sym} -340 160 0 0 {name=p5 lab=q}
C {iopin.sym} -340 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -340 240 0 0 {name=p7 lab=vss}
