v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 -10 -100 -10 {}
T {in} -95 -17 0 0 0.2 0.2 {}
L 4 120 -10 100 -10 {}
T {out} 95 -17 0 1 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {isf} -95 3 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
T {vss} 5 23 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=in dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=out dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=isf dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
