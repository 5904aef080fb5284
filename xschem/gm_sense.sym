v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
T {vb} -75 -57 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {vbp} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {vbm} 75 -37 0 1 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {ra} -75 23 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {rb} -75 43 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {rext} 75 -17 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vref} 75 3 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {isense} -75 -37 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {chop} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {cal_en} -75 3 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 63 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vb dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=vbp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vbm dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=ra dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=rb dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=rext dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vref dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=isense dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=chop dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=cal_en dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
