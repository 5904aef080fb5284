v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GATE} -740 -520 0 0 0.4 0.4 {}
T {STRONGARM} -60 -520 0 0 0.4 0.4 {}
T {OUTPUT BUFFERS} 960 -520 0 0 0.4 0.4 {}
T {SR LATCH} 1240 -520 0 0 0.4 0.4 {}
T {M1, M2: 8 x 1 um pair, 1.3 mV offset sigma.
A larger pair lowers the offset but kicks the
inputs harder through Cgs when the tail falls.} -160 200 0 0 0.25 0.25 {}
T {M3: 4 x 0.15 um tail, 1 ns decision at tt,
21 ns at ss 1.7 V -20 C with 0.6 V inputs} 300 240 0 0 0.25 0.25 {}
T {M4, M5: L = 0.5 um so the latch
mismatch stays below the pair's} 570 -175 0 0 0.25 0.25 {}
T {M10, M11: xm and xp are precharged
too, so no decision carries over} -60 -460 0 0 0.25 0.25 {}
T {Equal inverters isolate outm and outp from the latch.
Driven directly, the latch loaded them according to the
stored state and gave 5 mV of hysteresis.} 940 240 0 0 0.25 0.25 {}
T {q is held low while cal_en is low} 2180 -230 0 0 0.25 0.25 {}
T {strobe = clk and cal_en, so the cell
draws no current while disabled} -560 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 1 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 1 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 140 -300 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 1 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 1 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=M17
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 -60 0 1 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 100 0 1 {name=M21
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -180 0 1 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -20 0 1 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} -640 -300 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8.sym} -460 -300 0 0 {name=M27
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
C {sky130_fd_pr/nfet_01v8.sym} -640 -100 0 0 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} -640 40 0 0 {name=M29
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
C {sky130_fd_pr/pfet_01v8.sym} -320 -300 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} -320 -100 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -120 0 1 {name=M32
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 20 0 1 {name=M33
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
N -660 -300 -700 -300 {lab=clk}
N -700 -300 -700 -200 {lab=clk}
N -700 -200 -700 -100 {lab=clk}
N -700 -100 -660 -100 {lab=clk}
N -700 -200 -740 -200 {lab=clk}
N -620 -270 -620 -200 {lab=clk_n}
N -620 -200 -620 -130 {lab=clk_n}
N -440 -270 -440 -200 {lab=clk_n}
N -620 -200 -440 -200 {lab=clk_n}
N -440 -200 -360 -200 {lab=clk_n}
N -620 -70 -620 10 {lab=gate_mid}
N -340 -300 -360 -300 {lab=clk_n}
N -360 -300 -360 -200 {lab=clk_n}
N -360 -200 -360 -100 {lab=clk_n}
N -360 -100 -340 -100 {lab=clk_n}
N -300 -270 -300 -200 {lab=strobe}
N -300 -200 -300 -130 {lab=strobe}
N -300 -200 -200 -200 {lab=strobe}
N -200 -380 -200 -200 {lab=strobe}
N -200 -200 -200 160 {lab=strobe}
N -200 160 380 160 {lab=strobe}
N -200 -380 -40 -380 {lab=strobe}
N -40 -380 100 -380 {lab=strobe}
N 100 -380 740 -380 {lab=strobe}
N 740 -380 880 -380 {lab=strobe}
N -20 -300 -40 -300 {lab=strobe}
N -40 -300 -40 -380 {lab=strobe}
N 120 -300 100 -300 {lab=strobe}
N 100 -300 100 -380 {lab=strobe}
N 720 -300 740 -300 {lab=strobe}
N 740 -300 740 -380 {lab=strobe}
N 860 -300 880 -300 {lab=strobe}
N 880 -300 880 -380 {lab=strobe}
N 160 -270 320 -270 {lab=outm}
N 320 -270 320 -220 {lab=outm}
N 320 -220 320 -190 {lab=outm}
N 680 -270 520 -270 {lab=outp}
N 520 -270 520 -240 {lab=outp}
N 520 -240 520 -190 {lab=outp}
N 360 -300 380 -300 {lab=outp}
N 380 -300 380 -240 {lab=outp}
N 380 -240 380 -160 {lab=outp}
N 380 -160 360 -160 {lab=outp}
N 380 -240 520 -240 {lab=outp}
N 480 -300 460 -300 {lab=outm}
N 460 -300 460 -220 {lab=outm}
N 460 -220 460 -160 {lab=outm}
N 460 -160 480 -160 {lab=outm}
N 320 -220 460 -220 {lab=outm}
N 20 -270 20 -80 {lab=xm}
N 20 -80 320 -80 {lab=xm}
N 320 -130 320 -80 {lab=xm}
N 320 -80 320 -30 {lab=xm}
N 820 -270 820 -80 {lab=xp}
N 820 -80 520 -80 {lab=xp}
N 520 -130 520 -80 {lab=xp}
N 520 -80 520 -30 {lab=xp}
N 320 30 320 80 {lab=tail}
N 320 80 420 80 {lab=tail}
N 420 80 520 80 {lab=tail}
N 520 80 520 30 {lab=tail}
N 420 80 420 130 {lab=tail}
N 460 -300 460 -360 {lab=outm}
N 460 -360 1000 -360 {lab=outm}
N 1000 -360 1000 -300 {lab=outm}
N 1000 -300 1000 -160 {lab=outm}
N 1000 -160 1020 -160 {lab=outm}
N 1000 -300 1020 -300 {lab=outm}
N 680 -270 680 -240 {lab=outp}
N 680 -240 960 -240 {lab=outp}
N 960 -240 960 70 {lab=outp}
N 960 70 1000 70 {lab=outp}
N 1020 0 1000 0 {lab=outp}
N 1000 0 1000 70 {lab=outp}
N 1000 70 1000 140 {lab=outp}
N 1000 140 1020 140 {lab=outp}
N 1060 -270 1060 -230 {lab=set}
N 1060 -230 1060 -190 {lab=set}
N 1060 30 1060 70 {lab=reset}
N 1060 70 1060 110 {lab=reset}
N 1060 -230 1240 -230 {lab=set}
N 1280 -300 1240 -300 {lab=set}
N 1240 -300 1240 -230 {lab=set}
N 1240 -230 1240 -20 {lab=set}
N 1240 -20 1280 -20 {lab=set}
N 1320 -270 1320 -210 {lab=sr_c}
N 1320 -150 1320 -100 {lab=qb}
N 1320 -100 1320 -50 {lab=qb}
N 1320 -100 1460 -100 {lab=qb}
N 1460 -100 1640 -100 {lab=qb}
N 1460 -50 1460 -100 {lab=qb}
N 1680 -180 1640 -180 {lab=qb}
N 1640 -180 1640 -100 {lab=qb}
N 1640 -100 1640 100 {lab=qb}
N 1640 100 1680 100 {lab=qb}
N 1060 70 1600 70 {lab=reset}
N 1680 -300 1600 -300 {lab=reset}
N 1600 -300 1600 70 {lab=reset}
N 1600 70 1600 180 {lab=reset}
N 1600 180 1840 180 {lab=reset}
N 1840 180 1840 100 {lab=reset}
N 1840 100 1860 100 {lab=reset}
N 1720 -270 1720 -210 {lab=sr_a}
N 1720 -150 1720 -90 {lab=sr_b}
N 1720 -30 1720 70 {lab=q}
N 1720 70 1900 70 {lab=q}
N 1900 70 2000 70 {lab=q}
N 2000 70 2100 70 {lab=q}
N 2000 70 2000 260 {lab=q}
N 2000 260 1520 260 {lab=q}
N 1520 260 1520 -20 {lab=q}
N 1520 -20 1520 -180 {lab=q}
N 1520 -180 1360 -180 {lab=q}
N 1500 -20 1520 -20 {lab=q}
N 2000 260 2240 260 {lab=q}
N 1760 -60 2180 -60 {lab=en_n}
N 2180 -60 2180 100 {lab=en_n}
N 2180 100 2140 100 {lab=en_n}
N 2300 -90 2300 -60 {lab=en_n}
N 2300 -60 2300 -10 {lab=en_n}
N 2180 -60 2300 -60 {lab=en_n}
N 2340 -120 2360 -120 {lab=cal_en}
N 2360 -120 2360 -60 {lab=cal_en}
N 2360 -60 2360 20 {lab=cal_en}
N 2360 20 2340 20 {lab=cal_en}
N 2360 -60 2400 -60 {lab=cal_en}
C {lab_pin.sym} -620 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -440 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -440 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -300 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -300 -300 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -620 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -620 40 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -300 -70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -300 -100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -620 -100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -740 -200 0 0 {name=l12 lab=clk}
C {lab_pin.sym} -480 -300 0 0 {name=l13 lab=cal_en}
C {lab_pin.sym} -660 40 0 0 {name=l14 lab=cal_en}
C {lab_wire.sym} -440 -200 0 0 {name=l15 lab=clk_n}
C {lab_wire.sym} -620 -70 0 0 {name=l16 lab=gate_mid}
C {lab_wire.sym} -200 -200 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 160 -330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 160 -300 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 -330 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 -160 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 190 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l36 lab=inp}
C {lab_pin.sym} 560 0 0 1 {name=l37 lab=inn}
C {lab_wire.sym} 320 -220 0 0 {name=l38 lab=outm}
C {lab_wire.sym} 520 -240 0 0 {name=l39 lab=outp}
C {lab_wire.sym} 320 -80 0 0 {name=l40 lab=xm}
C {lab_wire.sym} 520 -80 0 0 {name=l41 lab=xp}
C {lab_wire.sym} 420 80 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 1060 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 -300 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1060 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1060 -130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 -160 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1320 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1720 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1720 -300 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2300 -150 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2300 -120 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1320 -180 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1720 -180 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1720 -60 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 10 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1320 -20 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1460 10 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1460 -20 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1720 130 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1900 130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2100 130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2100 100 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2300 50 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2300 20 0 0 {name=l71 lab=vss}
C {lab_wire.sym} 1240 -230 0 0 {name=l72 lab=set}
C {lab_wire.sym} 1320 -270 0 0 {name=l73 lab=sr_c}
C {lab_wire.sym} 1460 -100 0 0 {name=l74 lab=qb}
C {lab_wire.sym} 1600 70 0 0 {name=l75 lab=reset}
C {lab_wire.sym} 1720 -270 0 0 {name=l76 lab=sr_a}
C {lab_wire.sym} 1720 -150 0 0 {name=l77 lab=sr_b}
C {lab_pin.sym} 2240 260 0 1 {name=l78 lab=q}
C {lab_wire.sym} 2180 -60 0 0 {name=l79 lab=en_n}
C {lab_pin.sym} 2400 -60 0 1 {name=l80 lab=cal_en}
C {ipin.sym} -1000 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -440 0 0 {name=p2 lab=inn}
C {ipin.sym} -1000 -400 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 -360 0 0 {name=p4 lab=cal_en}
C {opin.sym} -1000 -320 0 0 {name=p5 lab=q}
C {iopin.sym} -1000 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1000 -240 0 0 {name=p7 lab=vss}
