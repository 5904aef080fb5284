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
T {iin} -75 -57 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {code4} -75 -37 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {code3} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {code2} -75 3 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {code1} -75 23 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {code0} -75 43 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {vb} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ib3} 75 -37 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 63 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iin dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=code4 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code3 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=code2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=code1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=code0 dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=vb dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib3 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
