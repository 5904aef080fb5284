v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -50 {}
L 4 80 -20 100 -20 {}
T {idac} 75 -27 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {isf} 75 -7 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {isense} 75 13 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {ifloor} 75 33 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {ivref} 75 53 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {rext} -75 -27 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {cal_en} -75 13 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
L 4 0 70 0 80 {}
T {vss} 5 43 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=idac dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=isf dir=out}
B 5 97.5 17.5 102.5 22.5 {name=isense dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ifloor dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ivref dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rext dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=cal_en dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
