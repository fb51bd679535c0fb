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
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=inout}
L 7 -60 0 -40 0 {}
T {en} -36 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=trim0 dir=inout}
L 7 -60 20 -40 20 {}
T {trim0} -36 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=trim1 dir=inout}
L 7 -60 40 -40 40 {}
T {trim1} -36 34 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=trim2 dir=inout}
L 7 60 -40 40 -40 {}
T {trim2} 36 -46 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=trim3 dir=inout}
L 7 60 -20 40 -20 {}
T {trim3} 36 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=trim4 dir=inout}
L 7 60 0 40 0 {}
T {trim4} 36 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=isense dir=inout}
L 7 60 20 40 20 {}
T {isense} 36 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=iref dir=inout}
L 7 60 40 40 40 {}
T {iref} 36 34 0 1 0.15 0.15 {}
T {@symname} -36 64 0 0 0.2 0.2 {}
T {@name} -36 -84 0 0 0.2 0.2 {}
T {temperature sensor} -36 -104 0 0 0.15 0.15 {}
