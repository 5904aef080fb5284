v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -110 -100 -110 {}
T {g1} -95 -117 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {s1} -95 -97 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {x1} -95 -77 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {s2} -95 -57 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {g2c} -95 -37 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {d1} -95 -17 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {g3} -95 3 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {s3} -95 23 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {x2} -95 43 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {s4} -95 63 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {g4c} -95 83 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {d3} -95 103 0 0 0.2 0.2 {}
L 4 120 -110 100 -110 {}
T {vb} 95 -117 0 1 0.2 0.2 {}
L 4 120 -90 100 -90 {}
T {ib3} 95 -97 0 1 0.2 0.2 {}
L 4 120 -70 100 -70 {}
T {vc} 95 -77 0 1 0.2 0.2 {}
L 4 120 -50 100 -50 {}
T {vbp} 95 -57 0 1 0.2 0.2 {}
L 4 120 -30 100 -30 {}
T {vbm} 95 -37 0 1 0.2 0.2 {}
L 4 120 -10 100 -10 {}
T {ra} 95 -17 0 1 0.2 0.2 {}
L 4 120 10 100 10 {}
T {rb} 95 3 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -137 0 0 0.2 0.2 {}
L 4 0 160 0 140 {}
T {vss} 5 123 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=g1 dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=s1 dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=x1 dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=s2 dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=g2c dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=d1 dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=g3 dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=s3 dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=x2 dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=s4 dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=g4c dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=d3 dir=inout}
B 5 117.5 -112.5 122.5 -107.5 {name=vb dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=ib3 dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=vc dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=vbp dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=vbm dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=ra dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=rb dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.2 0.2 {}
