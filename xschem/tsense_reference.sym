v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 7 -60 -40 -40 -40 {}
T {vdd} -36 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 7 -60 -20 -40 -20 {}
T {vss} -36 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vgs1 dir=inout}
L 7 -60 0 -40 0 {}
T {vgs1} -36 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=top dir=inout}
L 7 -60 20 -40 20 {}
T {top} -36 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=tap dir=inout}
L 7 -60 40 -40 40 {}
T {tap} -36 34 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=pg dir=inout}
L 7 60 -40 40 -40 {}
T {pg} 36 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=casp dir=inout}
L 7 60 -20 40 -20 {}
T {casp} 36 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=ld dir=inout}
L 7 60 0 40 0 {}
T {ld} 36 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=bn dir=inout}
L 7 60 20 40 20 {}
T {bn} 36 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=casps dir=inout}
L 7 60 40 40 40 {}
T {casps} 36 34 0 1 0.15 0.15 {}
T {@symname} -36 64 0 0 0.2 0.2 {}
T {@name} -36 -84 0 0 0.2 0.2 {}
T {reference loop} -36 -104 0 0 0.15 0.15 {}
