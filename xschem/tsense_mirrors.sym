v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vdd dir=inout}
L 7 -60 -50 -40 -50 {}
T {vdd} -36 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vss dir=inout}
L 7 -60 -30 -40 -30 {}
T {vss} -36 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=pg dir=inout}
L 7 -60 -10 -40 -10 {}
T {pg} -36 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=casp dir=inout}
L 7 -60 10 -40 10 {}
T {casp} -36 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=top dir=inout}
L 7 -60 30 -40 30 {}
T {top} -36 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vgs1 dir=inout}
L 7 -60 50 -40 50 {}
T {vgs1} -36 44 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=sin dir=inout}
L 7 60 -50 40 -50 {}
T {sin} 36 -56 0 1 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=iref dir=inout}
L 7 60 -30 40 -30 {}
T {iref} 36 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=isense dir=inout}
L 7 60 -10 40 -10 {}
T {isense} 36 -16 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=ld dir=inout}
L 7 60 10 40 10 {}
T {ld} 36 4 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=bn dir=inout}
L 7 60 30 40 30 {}
T {bn} 36 24 0 1 0.15 0.15 {}
B 5 57.5 47.5 62.5 52.5 {name=casps dir=inout}
L 7 60 50 40 50 {}
T {casps} 36 44 0 1 0.15 0.15 {}
T {@symname} -36 74 0 0 0.2 0.2 {}
T {@name} -36 -94 0 0 0.2 0.2 {}
T {output mirrors} -36 -114 0 0 0.15 0.15 {}
